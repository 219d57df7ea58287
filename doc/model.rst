Channel model
=============

The model describes the front end (charge amplifier and shaper) by a few transfer functions and
noise densities, fitted at each corner to block runs of the same corner. It then gives the gain,
the nonlinearity, ENC against input capacitance, the threshold left after trim with the noise of
the majority decisions, the gain left after calibration and the width of the americium line. The
code is in model/channel.py and the bench that fits it is model/bench.py, the ``model`` bench of
signoff/channel.toml (``python3 -m model.bench``).

Block runs
----------

The bench writes one ngspice deck with the bias, the extracted charge amplifier, the shaper, and
the discriminator, trim DAC and peak detector as the shaper's load, all on the board of the other
benches (pads, strip of 30 pF returned to vdd_in, 1 nA of leakage with its shot noise). A 0 V source
between the charge amplifier's pz and the shaper's reads the current that one hands the other, so
each block's transfer comes from the same run with each loaded by the other. The deck runs:

* an AC analysis and a .noise analysis at 10, 50 and 30 pF of strip capacitance,
* a DC sweep of current into the shaper's input from 0 to 300 nA,
* a transient with test steps of 100 mV (20 fC) at 2 us and 400 mV (80 fC) at 22 us.

The charge is the integral of the current into Ctest, in the AC runs as in the transient. The
transient is the transistor figure that the model is compared with. Its waveforms are read by
model/measure.py (peak against the baseline before each event, refined by a parabola). The bench
takes 2 to 3.5 minutes at tt, ss_hot and ff_hot and 10 minutes at ss_cold, on one core.

Equations
---------

The front end is, per charge that enters through Ctest (volts at vsh per coulomb),

.. math::

   H(s) = K(s)\,Z_1(s)\,A_2(s)

   K(s) = k\left(1 + \frac{e}{1 + s t_f}\right)\frac{1}{1 + s t_d + s^2 t_l^2}

   Z_1(s) = \frac{r}{(1 + s t_1)(1 + s t_a)}

   A_2(s) = a\,\frac{(1 + s t_z)\,\omega_0^2}{(s^2 + s\,\omega_0/q + \omega_0^2)(1 + s t_2)}

K is the current into the shaper per input current. k is Cpz/Cf as the shaper sees it, and e the
pole-zero error against the reset time constant t_f (zero when the Mpz copies match Mf). Each block
is fitted to its own measured transfer from 1 kHz to 2 MHz on the logarithm of the ratio. The
shaped amplitude of a charge Q is

.. math::

   v(Q) = G\,Q\,c(G\,Q)

where G is the peak of the impulse response of H and c(x) the shaper's compression at an
excursion x, read from the DC sweep as the ratio of the swept output to the line through zero.

The noise is an equivalent current at the input, referred to the test charge,

.. math::

   S(f, C) = i_p^2 + \omega^2 (C + C_a)^2\left(e_w^2 + \frac{a_f}{f}\right)

   \mathrm{ENC}^2(C) = \frac{1}{(G q)^2}\left[\int S(f, C)\,|H(j\omega)|^2\,df + \int r(f)\,df\right]

At each frequency the simulated equivalent noise at the three capacitances is split into
a0 + a1 C + a2 C^2. The series density a2/w^2 is fitted to e_w^2 + a_f/f, C_a is a1/2a2, both
weighted by where the shaped noise lies, and i_p^2 is the least of what is left between 1 kHz and
300 kHz. The rest r(f), which does not grow with C (bias filters at low frequency, the shaper's
own stages at high frequency), is kept as simulated and taken to vsh through the simulated
transfer. The white parallel floor is compared with the sources it should hold: the leakage's shot
noise 2qI, the reset device's 2qI (Mf carries the leakage), the Mpz copies' 2q(10I)/k^2 and the
stage 1 feedback resistor's 4kT/r/k^2.

The line width is

.. math::

   \mathrm{FWHM} = 2\sqrt{2\ln 2}\;w\,\sqrt{F E/w + \mathrm{ENC}^2}

with E = 59.5 keV, w = 3.62 eV per pair in silicon (Physics and Engineering of Radiation
Detection, Section 5.1, Semiconductor Detectors) and the specification's Fano factor F = 0.115.
That section gives the pair statistics as the square root of F times the number of pairs and
uses F of about 0.1 for silicon.

Trim and calibration
--------------------

The gain code is chosen as in the benches: code 8 plus the nearest whole number of 2 % steps
between the model's gain and 20 mV/fC, within 0 to 15, and the trimmed gain is the model's gain over
1 + 0.02 (code - 8). The shaper's trim moves the gain by 1.9 to 2.3 % a code between the codes
that the pulse bench chose and code 8, so the 2 % step is an approximation near code 8.

The threshold trim is a 4-bit successive-approximation search with 2.5 mV steps at vsh, code 8 at
the middle. Each bit is kept when the majority of N samples of disc is high, and each sample sees
the model's noise at vsh (ENC at 30 pF times the trimmed gain). The offsets are drawn from a normal
spread of 5 mV rms (the budget of the architecture, not a simulated spread), 2000 samples with a
fixed seed. The residual adds the static against pulsed offset of 0.2 LSB and divides by the
trimmed gain. The bench prints the worst of the first 20 samples and the rms of all, for N = 1
and 31, and beside them the noise of one decision, sqrt(pi/2N) times the noise in fC.

The calibration takes the pedestal as the intercept of the line through the mean amplitudes of
256 test pulses at 2 fC and 256 at 20 fC, then the gain as the mean of 10000 counts of the
americium line (2.63 fC, Fano and electronic noise) less the pedestal, over 2.63 fC. It runs over
200 samples of pedestal (5 mV rms), gain (within half a gain step) and Ctest (within 10 %, which
moves the slope and not the intercept), with each amplitude from the model's compressed response.

Results
-------

Every figure below comes from the model bench, run one corner at a time by

.. code-block:: sh

   signoff sim signoff/channel.toml model --corner CORNER --out build/model/CORNER

(``make model-plots`` runs the same four and then the plots). The figures below come from the same
bench in the clean-clone CI run of commit 55875d9, with the charge amplifier extracted from its layout
and every other block on its schematic. Figures marked model come from the model.

=================================================================  ========  ========  ========  ========
Figure                                                             tt        ss_cold   ss_hot    ff_hot
=================================================================  ========  ========  ========  ========
Shaped peak, model against transistors, worst of 20 and 80 fC (%)  0.70      0.90      0.91      0.37
Gain at 20 fC, transistors (mV/fC)                                 18.18     16.57     16.48     20.11
Gain, model (mV/fC)                                                18.16     16.55     16.43     20.04
Peaking time, transistors (us)                                     1.98      2.35      2.44      1.65
Peaking time, model (us)                                           1.99      2.35      2.44      1.67
ENC at 30 pF, transistors (e)                                      352       328       401       381
ENC at 30 pF, model (e)                                            346       323       393       370
ENC at 10 pF, transistors (e)                                      269       267       305       271
ENC at 10 pF, model (e)                                            261       261       295       261
ENC at 50 pF, transistors (e)                                      465       416       530       520
ENC at 50 pF, model (e)                                            464       414       530       516
Noise slope, 20 to 40 pF, model (e/pF)                             5.27      3.96      6.09      6.60
ENC of the white parallel floor, model (e)                         218       227       246       207
of which leakage shot noise (e)                                    117       129       130       106
of which reset shot noise (e)                                      117       129       130       106
of which stage 1 feedback resistor (e)                             77        71        89        85
ENC of the white series noise at 30 pF, model (e)                  187       151       219       209
ENC of the 1/f series noise at 30 pF, model (e)                    161       141       178       194
ENC of the rest, model (e)                                         107       99        120       113
Nonlinearity from the static compression, 2 to 80 fC, model (%)    0.001     0.001     0.001     0.002
Gain code of the designed trim, model                              3         0         0         8
Trimmed gain, model (mV/fC)                                        20.18     19.70     19.56     20.04
Threshold after trim, N = 1, worst of 20 (fC)                      0.150     0.178     0.187     0.159
Threshold after trim, N = 31, worst of 20 (fC)                     0.080     0.107     0.115     0.088
Threshold after trim, N = 1, rms of 2000 (fC)                      0.065     0.073     0.085     0.071
Threshold after trim, N = 31, rms of 2000 (fC)                     0.041     0.056     0.062     0.045
Noise of one decision, N = 1 (fC)                                  0.069     0.065     0.079     0.074
Noise of one decision, N = 31 (fC)                                 0.0125    0.0116    0.0142    0.0134
Gain error after calibration, worst of 200 (%)                     0.45      0.41      0.50      0.48
FWHM of the 59.5 keV line, model (keV)                             2.97      2.77      3.37      3.18
=================================================================  ========  ========  ========  ========

The model meets the transistors within 0.91 % on the shaped peak at every corner, and its gain and
peaking follow them within 0.1 mV/fC and 0.02 us.

The model's ENC at 30 pF lies about 2 % under the transistor figure at tt, because the fitted
transfer falls faster than the simulated one above 2 MHz, where the series noise still adds a
little. The transistor ENC here is integrated from 10 Hz to 100 MHz over the transient's gain, as in
the noise bench, but on the board of this bench.

Plots
-----

Both plots are made by model/plots.py from the runs above (``python3 -m model.plots RUN doc/plots`` with
RUN the run's build/signoff folder; ``make model-plots`` reruns the four corners first).

.. image:: plots/model_enc.png

ENC against input capacitance from the model at each corner, with the transistor point at 30 pF of
the same run (extracted charge amplifier).

.. image:: plots/model_americium.png

The 59.5 keV line as the model gives it at each corner, 20000 counts drawn with a fixed seed.
