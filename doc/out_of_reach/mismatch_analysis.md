# Mismatch: why the row is out of reach for this architecture

The row asks for the mean and 3 sigma of the transfer error at Ix = Iy = 7.5 uA, Iw = 10 uA to stay within ±6% FS over 100 samples. The kit's mismatch is Vth only (8.2 mV·um NMOS, 12 mV·um PMOS, divided by the square root of the gate area), so each mirror's ratio error is its gm/I times its Vth spread.

## The pedestals

Every current that reaches the subtractor is a standing current much larger than the product. Each cell's sense mirror carries IC + Ip, the cell sources k = 4 times that into node n, and the output mirror doubles it. At the mc point that is 47, 68, 68 and 95 uA at iout for the f, g, h and z cells, 143 uA root-sum-square, against a full scale of 22.5 uA and a product of 5.6 uA. A ratio error ε in one cell's sense mirror moves iout by that cell's pedestal times ε.

## What the row needs

The third cut's mean was about −1 to −1.2% FS, so 3 sigma must stay near 4.8% FS, a sigma near 1.6% FS. The static groups (bank, flip, n diode and output mirror, Im sinks, bias) already sum to about 1.2% FS, which leaves about 1% FS for the signal-line groups (sense diodes and copies, splitter copies, loop devices), whose variance gives 3.8% FS today. Their variance must fall about fourteen times. Each sense ratio would have to hold about 0.1%, a PMOS unit near 6,000 um² at 0.4 V of overdrive, against 300 um² today.

## Why no size closes it

At a fixed overdrive the area, and with it the capacitance of every signal node (each sense line g, node a, hx and hy), grows fourteen times. Keeping the slowest sense loop at the 1 MHz crossover that the settling row needs would then take about fourteen times the driver current, against a supply row that has about 15 uA to spare (584.8 uA of 600 at tt), or the step would take about fourteen times as long against a settling row met by 0.16 us at ss_hot.

The other levers are closed:

| Lever | Why it does not close the row |
|---|---|
| Lower β = I0/Iw, which shrinks the pedestals as β² | Ix + Iy = 30 uA at Iw = 10 uA needs β of at least 0.75, and MC keeps its 0.15 V of overdrive at full scale only near β = 1 |
| An NMOS sense line (Avt 8.2 against 12 mV·um) | needs a PMOS loop, whose mobility term alone takes the typical transfer row |
| Higher overdrive on the sense units | the copy into a already has 0.055 V to spare at ss_hot with Iw = 20 uA and full scale |
| A large, slow sense line in the z cell only | removes most of its 44% of the sense variance but leaves a sigma near 3.4% FS, with a cell that answers the supply unlike the other three |

The row therefore stays printed as unmet with its best figure, and closing it needs a subtractor whose pedestals are not many times the product, which is a change of architecture. The figures are from doc/notes.md (Second cut and Third cut, Mismatch floor) and from .ci/run on clean clones of commits 21f3220 and 65c88c5. The fourth cut, which changed no group of the table, gave −12.19 and +12.96% FS (.ci/run on a clean clone of commit 120d83e).
