# Temperature set before reset is lost

## Seen

The vco_drift bench sets its own temperatures (-40 and 125 C) inside decks that include the corner header, which carries the corner's own .temp. A check deck with the vco_bank circuit on band 6 at vctrl 0.85 V (tt, schematic) gave these tank frequencies.

| Deck | Tank frequency (GHz) |
|---|---|
| header as is (.temp 25) | 4.8191 |
| header edited to .temp -40 | 4.8279 |
| .temp -40 placed after the header include | 4.8279 |
| `option temp=-40` in the control block, then alterparam and reset | 4.8191 |
| alterparam and reset, then `option temp=-40` | 4.8279 |

The threshold voltage of the cross-coupled pair followed the same pattern (0.741 V at 25 C, 0.794 V at -40 C), so the frequency step is the temperature and not noise.

## Cause

Every run of the bench is rebuilt by reset, because a source changed by alter kept the previous run's state (see the note "vco_bank bands out of order at ff"). Reset reloads the deck, and with it the header's .temp, so a temperature set by `option` before reset is lost.

## Fix

The bench issues `option temp=T` after reset and before each transient. Both temperatures then run in one deck, and a later .temp line (one deck per temperature) was not needed.
