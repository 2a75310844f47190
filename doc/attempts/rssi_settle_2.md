# Settling of the reading, attempt 2

The integrator at half its area, a 57.7 um square, in a scratch copy of blocks/offset_loop.sp. The reading over
440 to 520 ns stood 14.3% above the DC reading at tt (`link`, schematic). Fast mode followed more of the PRBS7
ripple, and the correction stood at 64 uA instead of 62 uA at the fall of fast. The change was not kept.
