# Mismatch, attempt 2: the f + z flip at 0.5 V of overdrive

The f + z flip carries up to 160 uA, and its ratio error reaches the output at full weight. In the first cut it ran at 0.04 V of overdrive and was the largest single share of mismatch, 3.62% FS.

## What was changed

The flip became 8 units a side, each two W = 10, L = 10.5 um devices in series (210 um²), at 0.5 V of overdrive at the mc point (6.9 uA a unit), with nf regulated to a replica of n by an OTA so that the flip's drains matched. The squarer was still the first cut's.

## Run and figure

`make budget` (the Vth sensitivity sum at the mc point) and `signoff sim signoff/muldiv.toml mc --samples 100` at tt on a working copy with this subtractor and the first-cut squarer. The subtractor landed in commit ee4c982, and the figures were recorded in doc/notes.md (Second cut) at commit d6c104f.

| Quantity | First cut | Attempt 2 |
|---|---|---|
| Flip share, % FS | 3.62 | 0.52 |
| mc sigma, % FS | 7.27 | 5.51 |

## Why it fell short

The flip reached its line of 0.5% FS, but the flip was only one of six groups above their lines. The sense diodes, their output copies, their copies into a and the splitter copies each stayed near 2% FS, which alone gives a sigma above 3.5% FS.
