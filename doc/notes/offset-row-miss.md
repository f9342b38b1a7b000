# Offset: the row misses by more than a factor of 2

On the redesigned circuits the `offset` bench at tt with 12 mismatch samples (commit d8b8b2f, xtrtol 1, schematic) gives a mean of 84.5 uT, a sigma of 208.0 uT and a mean plus 3 sigma of 708.7 uT against the 300 uT row (samples 9 to 12 ran by hand from the decks that command generates). The first run at xtrtol 3 (commit 6918ee1) gave 11 figures with a mean of 94 uT and a sigma of 202 uT, and lost sample 8 to a comparator latch swap (see the note on the one-decision window).

Trial runs on sample 1 with one known perturbation each are listed with their sensitivities in the offset budget. Added in power they explain about 73 uT of the sigma:

| Term | Sigma (uT) |
|---|---|
| First decision picked by the comparator's offset | 53 |
| `ota_int` input offset | 43 |
| Integrator sign switches | 11 to 25 |
| Subtractor OTA offset | 8.4 |
| Adder sampling switches, adder OTA offset, transfer switches, plate-offset memory, sense switches | under 4 each |

The amplifiers (`ota_add`, `ota_sub`, `sc_cell`) are not where the spread comes from, so no change was made to them. The two largest terms found lie in the integrator and the comparator, and the largest part of the spread is not isolated yet. The next trials to run are the reference cells' sign switches, the integrator's reset switch and the clock generator's non-overlap, and a run of the same sample started with the opposite first decision by other means than the comparator, to tell the integrator's memory of the previous decision from a leak that follows the residue. No mend has been recorded yet, so this row stays open.
