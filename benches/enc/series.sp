ENC reference: white series noise of R_S with C_T into a virtual ground
* IN is held at 0 V by VSENSE, and HOUT turns its current into OUT with R_T.
* The pole R_S C_T (0.5 ns) lies far above 1/tau (25 ns).
.param r_s=100 c_t=5p r_t=300k

iin 0 in dc 0 ac 1
vsense in 0 0
ct in a {c_t}
rs a 0 {r_s}
hout out 0 vsense {r_t}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) iin dec 20 1k 1g 1
setplot noise1
wrdata noise.dat all
ac dec 20 1k 1g
wrdata ac.dat vr(out) vi(out)
.endc
.end
