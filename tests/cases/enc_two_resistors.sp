ENC split between two resistors at the input node
* R1 and R2 in parallel make 300 kOhm, so R1 carries three quarters of the
* noise power and R2 one quarter.
iin 0 in dc 0 ac 1
r1 in 0 400k
r2 in 0 1.2meg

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
