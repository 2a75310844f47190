# Settling of the reading, attempt 3

Gm1 at twice its current with its mirrors twice as wide, for twice the normal-mode loop gain, in a scratch
copy of blocks/offset_loop.sp. The reading over 440 to 520 ns stood 11.1% above the DC reading at tt and 17.5%
at the fast corner (`link`, schematic). The window lies inside the fade of the fast tail, which still sets the
loop there. The change was not kept.
