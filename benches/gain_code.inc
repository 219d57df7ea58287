* static gain code, 8 unless the deck alters the bits or the sources
.param gain_bit3=1 gain_bit2=0 gain_bit1=0 gain_bit0=0
vgain3 gain3_src 0 pwl 0 {gain_bit3*vddd} 1 {gain_bit3*vddd}
rg3 gain3_src gain3 1k
vgain2 gain2_src 0 pwl 0 {gain_bit2*vddd} 1 {gain_bit2*vddd}
rg2 gain2_src gain2 1k
vgain1 gain1_src 0 pwl 0 {gain_bit1*vddd} 1 {gain_bit1*vddd}
rg1 gain1_src gain1 1k
vgain0 gain0_src 0 pwl 0 {gain_bit0*vddd} 1 {gain_bit0*vddd}
rg0 gain0_src gain0 1k
