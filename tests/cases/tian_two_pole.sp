Tian probe check: a two-pole loop T = 100/((1 + s 1us)(1 + s 0.1us)), phase margin 19.83 deg
e1 a 0 in 0 -100
r1 a b 1k
c1 b 0 1n
e2 c 0 b 0 1
r2 c d 1k
c2 d 0 0.1n
* break between d (driver) and in (load), probe node x = in side
vi x d dc 0 ac 0
ii 0 x dc 0 ac 0
rx x in 0.001
rin in 0 1meg
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter vi acmag=1
ac dec 50 1k 1g
let ib = i(vi)
wrdata tian1.dat vr(x) vi(x) real(ib) imag(ib)
alter vi acmag=0
alter ii acmag=1
ac dec 50 1k 1g
let ib = i(vi)
wrdata tian2.dat vr(x) vi(x) real(ib) imag(ib)
.endc
.end
