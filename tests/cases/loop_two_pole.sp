two-pole loop with a known phase margin, probed as the stab bench probes the receiver
* gain 100, poles at 1 MHz and {pole2}; ideal elements are fine in a test case
.param pole2=200e6
gm1 o1 0 y 0 1m
r1 o1 0 100k
c1 o1 0 1.5915p
e2 o2 0 o1 0 1
r2 o2 x 1k
c2 x 0 {1/(2*3.14159265*1e3*pole2)}
vi x y dc 0 ac 0
ii 0 x dc 0 ac 0
rload y 0 1meg
.control
set wr_singlescale
ac dec 40 1k 10g
alter vi acmag=1
ac dec 40 1k 10g
alter vi acmag=0
alter ii acmag=1
ac dec 40 1k 10g
wrdata $outfile ac2.v(x) ac2.i(vi) ac3.v(x) ac3.i(vi)
.endc
.end
