# Clock-phase window

The slicer's clock was moved in 100 ps steps from its nominal edge, 1.575 ns into each bit, and the `link` bench ran at tt with every drawn block extracted (`make clock-window` on commit 3a515d4). A place passes with no bit error from the wake-up on.

The window with no error runs from -800 to +900 ps around the nominal edge, 0.775 to 2.475 ns into the bit, 1700 ps wide with 100 ps steps.

| offset (ps) | edge in the bit (ns) | wake-up (ns) | errors after 200 ns | errors before 200 ns | bits compared | passes |
|---|---|---|---|---|---|---|
| -900 | 0.675 | 187.2 | 15 | 0 | 149 | no |
| -800 | 0.775 | 43.3 | 0 | 0 | 149 | yes |
| -700 | 0.875 | 35.4 | 0 | 0 | 149 | yes |
| -600 | 0.975 | 35.5 | 0 | 0 | 149 | yes |
| -500 | 1.075 | 35.6 | 0 | 0 | 149 | yes |
| -400 | 1.175 | 35.7 | 0 | 0 | 149 | yes |
| -300 | 1.275 | 35.8 | 0 | 0 | 149 | yes |
| -200 | 1.375 | 35.9 | 0 | 0 | 149 | yes |
| -100 | 1.475 | 36.0 | 0 | 0 | 149 | yes |
| +0 | 1.575 | 36.1 | 0 | 0 | 149 | yes |
| +100 | 1.675 | 28.2 | 0 | 0 | 149 | yes |
| +200 | 1.775 | 28.3 | 0 | 0 | 149 | yes |
| +300 | 1.875 | 28.4 | 0 | 0 | 149 | yes |
| +400 | 1.975 | 28.5 | 0 | 0 | 149 | yes |
| +500 | 2.075 | 28.6 | 0 | 0 | 149 | yes |
| +600 | 2.175 | 28.7 | 0 | 0 | 149 | yes |
| +700 | 2.275 | 28.8 | 0 | 0 | 149 | yes |
| +800 | 2.375 | 28.9 | 0 | 0 | 149 | yes |
| +900 | 2.475 | 41.0 | 0 | 0 | 149 | yes |
| +1000 | 2.575 | 47.1 | 0 | 1 | 149 | no |
