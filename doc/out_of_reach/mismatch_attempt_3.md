# Mismatch, attempt 3: longer sense units with both earlier changes merged

The sense lines were the groups left over after attempts 1 and 2, so the third attempt made the sense units larger, within what the sense loop's stability and the settling row allow, and merged it with the matched bank and the flip at 0.5 V.

## What was changed

The sense units went from L = 4 to L = 6 um at W = 50 um, the loop devices became single long units (W = 6, L = 20 um), and the blocks of attempts 1 and 2 were merged. Larger sense units were tried too: W = 80, L = 10 um lost the sense loop (0 degrees at 3.2 MHz), W = 75, L = 6 um kept 41 degrees at ff_hot, and W = 50, L = 8 um kept 46 degrees but its slowest crossover fell under the 1 MHz that settling needs at ss_hot. Splitter copies of W = 100, L = 8 um cut their share but took the hx and hy loops to 35.6 degrees, and W = 60, L = 13 um left saturation at ss_hot.

## Run and figure

`make budget` at the commit that recorded it (doc/notes.md, Second cut, at commit d6c104f) gave a root-sum-square of 3.70% FS with the W = 100, L = 8 um splitter copies and 4.01% FS with the kept size. The 100-sample mc row with the core drawn and extracted, from .ci/run on a clean clone of commit 21f3220, gave a mean and 3 sigma of −13.25 and +10.84% FS. The third cut, with the diode flip and the smaller n group, gave −11.68 and +13.28% FS (.ci/run on a clean clone of commit 65c88c5).

| Quantity | Attempt 3 |
|---|---|
| Sensitivity sum, % FS | 4.01 |
| mc, mean and 3 sigma, % FS (second cut, extracted) | −13.25 / +10.84 |
| mc, mean and 3 sigma, % FS (third cut, extracted) | −11.68 / +13.28 |

## Why it fell short

The static groups met their lines, but the signal-line groups (sense diodes 2.06, sense output copies 1.78, copies into a 1.53, splitter copies 1.78 and loop devices 1.27% FS) did not, and every larger size that was tried broke a loop or the headroom. mismatch_analysis.md gives the reason that no size within the supply and settling rows closes the row.
