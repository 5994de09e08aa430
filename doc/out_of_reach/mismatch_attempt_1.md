# Mismatch, attempt 1: a matched Iw bank and a sense pedestal

The first cut gave a mismatch sigma of 7.27% FS over 100 samples at tt (mean and 3 sigma near ±21% FS), and `make budget` put most of it in mirrors that ran near weak inversion: the f + z flip, the bank's ID copies and the sense lines.

## What was changed

The Iw bank moved to half current (IB = Iw/2, ID = Iw) with its PMOS copies as long uncascoded stacks of two W = 58, L = 16 um devices, about 1,860 um² a unit. Each sense line got a 2 uA pedestal, drawn at x by XNP and removed at a by XNA, so the sense diode never runs below Ip + I0/16. The subtractor was still the first cut's.

## Run and figure

`signoff sim signoff/muldiv.toml mc --samples 100` at tt on a working copy with these blocks and the first-cut subtractor, before the second cut's blocks were merged. The squarer and bank of this attempt landed in commit 00b599b, and the figure was recorded in doc/notes.md (Second cut) at commit d6c104f.

| Quantity | First cut | Attempt 1 |
|---|---|---|
| mc sigma, % FS | 7.27 | 6.29 |
| Bank ID copies share, % FS | 2.72 | 0.50 |

## Why it fell short

The bank's share fell to its line, but the first-cut flip (3.6% FS) and the sense lines (2.0 to 2.6% FS each group) were untouched, so the sigma stayed more than four times the 1.6% FS that the row needs.
