ENC reference: a resistor alone at the input node
* With C_IN = 0 the noise of R_IN must give 4kT/R at the input and the
* closed-form parallel ENC of CR-RC^2. A C_IN above zero makes the node
* integrate the current above 1/(2 pi R_IN C_IN), so the ENC changes with it.
.param r_in=300k c_in=0

iin 0 in dc 0 ac 1
rin in 0 {r_in}
cin in 0 {c_in}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(in) iin dec 20 1k 1g 1
setplot noise1
wrdata noise.dat all
ac dec 20 1k 1g
wrdata ac.dat vr(in) vi(in)
.endc
.end
