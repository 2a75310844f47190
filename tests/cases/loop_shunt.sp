Two-pole follower loop with a known loop gain, injected at its nodes as the stab bench injects the bias block
* differential gain 100, poles at 1 MHz and 200 MHz; ideal elements are fine in a test case
* Half of sense leaks onto tap, which halves the loop gain to 50.
.param leak=0.5
rtap tap 0 10k
gleak 0 tap sense 0 {leak/10k}
gpair 0 o1 tap sense 1m
r1 o1 0 100k
c1 o1 0 1.5915p
e2 o2 0 o1 0 1
r2 o2 sense 1k
c2 sense 0 {1/(2*3.14159265*1e3*200e6)}
isense 0 sense dc 0 ac 0
itap 0 tap dc 0 ac 0
.control
set wr_singlescale
ac dec 40 1k 10g
alter isense acmag=1
ac dec 40 1k 10g
alter isense acmag=0
alter itap acmag=1
ac dec 40 1k 10g
wrdata $outfile ac2.v(sense) ac2.v(tap) ac3.v(sense) ac3.v(tap)
.endc
.end
