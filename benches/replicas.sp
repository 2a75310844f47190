* replicas of devices inside the drawn blocks, for benches

* Extraction renumbers a drawn block's devices, so a bench reads a copy of the device instead, driven
* through unity-gain sources from the block's own labelled nets. The copies load nothing.
* Each instance's size must equal the block device it stands for (tests/test_bench_replicas.py).
.subckt replica_nmos d g s b w=1u l=1u ng=1
ed dr 0 d 0 1
eg gr 0 g 0 1
es sr 0 s 0 1
eb br 0 b 0 1
xm dr gr sr br sg13_lv_nmos w={w} l={l} ng={ng}
.ends

.subckt replica_pmos d g s b w=1u l=1u ng=1
ed dr 0 d 0 1
eg gr 0 g 0 1
es sr 0 s 0 1
eb br 0 b 0 1
xm dr gr sr br sg13_lv_pmos w={w} l={l} ng={ng}
.ends
