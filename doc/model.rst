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

(``make model-plots`` runs the same four and then the plots). The transistor figures are from the
same run, with the charge amplifier extracted from its layout and every other block on its
schematic. Figures marked model come from the model. They were run on an earlier tree, before the
charge amplifier's compensation grew to 8.7 pF, and were not rerun since; the datasheet gives the
model bench's figures from the latest whole run.

=================================================================  ========  ========  ========  ========
Figure                                                             tt        ss_cold   ss_hot    ff_hot
=================================================================  ========  ========  ========  ========
Shaped peak, model against transistors, worst of 20 and 80 fC (%)  0.14      0.19      0.49      18.90
Gain at 20 fC, transistors (mV/fC)                                 18.36     16.70     16.53     15.49
Gain, model (mV/fC)                                                18.38     16.73     16.44     13.18
Peaking time, transistors (us)                                     2.28      2.73      2.80      2.09
Peaking time, model (us)                                           2.28      2.73      2.82      2.32
ENC at 30 pF, transistors (e)                                      367       346       418       399
ENC at 30 pF, model (e)                                            359       340       410       462
ENC at 10 pF, transistors (e)                                      296       294       338       331
ENC at 10 pF, model (e)                                            288       289       329       376
ENC at 50 pF, transistors (e)                                      473       426       537       503
ENC at 50 pF, model (e)                                            463       420       530       592
Noise slope, 20 to 40 pF, model (e/pF)                             4.52      3.38      5.20      5.59
ENC of the white parallel floor, model (e)                         234       246       266       263
of which leakage shot noise (e)                                    129       141       143       130
of which reset shot noise (e)                                      129       141       143       130
of which stage 1 feedback resistor (e)                             78        72        92        168
ENC of the white series noise at 30 pF, model (e)                  145       127       186       0
ENC of the 1/f series noise at 30 pF, model (e)                    179       148       189       290
ENC of the rest, model (e)                                         143       130       163       245
Nonlinearity from the static compression, 2 to 80 fC, model (%)    0.002     0.001     0.022     0.791
Gain code of the designed trim, model                              1         0         0         0
Trimmed gain, model (mV/fC)                                        20.20     19.02     18.68     14.97
Threshold after trim, N = 1, worst of 20 (fC)                      0.149     0.221     0.243     0.550
Threshold after trim, N = 31, worst of 20 (fC)                     0.079     0.147     0.167     0.456
Threshold after trim, N = 1, rms of 2000 (fC)                      0.067     0.101     0.122     0.379
Threshold after trim, N = 31, rms of 2000 (fC)                     0.041     0.088     0.106     0.373
Noise of one decision, N = 1 (fC)                                  0.072     0.068     0.082     0.093
Noise of one decision, N = 31 (fC)                                 0.0129    0.0123    0.0148    0.0167
Gain error after calibration, worst of 200 (%)                     0.46      0.43      0.60      4.87
FWHM of the 59.5 keV line, model (keV)                             3.08      2.92      3.51      3.96
=================================================================  ========  ========  ========  ========

At ff_hot the model misses the transistors by far more than 2 %. The small-signal transfer at
the operating point gives 13.18 mV/fC where the pulse gives 15.49 mV/fC, and the 80 fC pulse
differs more. This is the corner where the first shaper's stage 1 input pair leaves saturation,
so its gain at rest is not its gain during the pulse, and a model linearised at the operating
point cannot follow it. With stage 1's loads widened the model bench of the signoff run of db03bcf
agreed within 0.99, 1.00, 1.06 and 0.40 % at the four corners (datasheet); the table above was not
rerun on that tree.

The model's ENC at 30 pF lies about 2 % under the transistor figure at tt, because the fitted
transfer falls faster than the simulated one above 2 MHz, where the series noise still adds a
little. The transistor ENC here is integrated from 10 Hz to 100 MHz over the transient's gain, as in
the noise bench, but on the board of this bench.

Plots
-----

Both plots are made by model/plots.py (``make model-plots``) from the runs above.

.. image:: plots/model_enc.png

ENC against input capacitance from the model at each corner, with the transistor point at 30 pF of
the same run (extracted charge amplifier).

.. image:: plots/model_americium.png

The 59.5 keV line as the model gives it at each corner, 20000 counts drawn with a fixed seed.
