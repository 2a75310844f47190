# Signal-strength error at the dark end, attempt 2

A wider dump-side device in Gm2, 48 and 96 um against the pd side's 24 um, to turn the pd side off at a
lower vint (scratch copy of blocks/offset_loop.sp, with attempt 1's Gm1, DC sweeps on the schematic). The
whole range moved: the loop reached only 70 and 43 uA of correction at 100 uA of light at the fast corner.
