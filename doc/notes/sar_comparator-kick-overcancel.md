# Comparator kick over-cancelled on the extracted CDAC

The CI run of 2026-12-25 that first simulated the extracted CDAC together with the comparator's own pair well and its 4 um x 4 um MIM kick cancel missed dc_transfer_typical with 2.194 LSB at tt and dc_transfer with 2.200 LSB at ss_cold (1.200 LSB at ff_hot). The codes were too far from mid-scale at both ends (49 and 974 for -1.08 V and +1.08 V, against 51 and 973), a gain error of about +0.4 %.

## Cause

convert_dc at tt with the extracted CDAC and one block at a time taken back to its earlier version (`signoff sim`, same day) split it up. With the earlier comparator and the new bootstrap the error was 1.194 LSB, and with the new comparator and the earlier bootstrap 2.201 LSB. On the CDAC schematic the new comparator had given 0.996 LSB. The kick cancel was sized there, and on the extracted array the net kick that reaches the top plates is no longer near zero. A common kick on plates held by different drivers (VREF pfets and ground nfets) turns into a differential error that grows with the input (note 'Comparator kick turned into a gain error'), so a cancel that overshoots expands the transfer as one that falls short compresses it.

## Fix

convert_dc with the extracted CDAC, the new bootstrap and three sizes of XCK1 and XCK2 (`signoff sim`, 2026-12-25):

| XCK1, XCK2 | tt (LSB) | ss_cold (LSB) | ff_hot (LSB) |
|---|---|---|---|
| 4 um x 4 um | 2.194 | 2.200 | 1.200 |
| 3 um x 3 um | 1.194 | 1.200 | 0.804 |
| 2.5 um x 2.5 um (built) | 1.000 | 1.012 | 1.012 |

The cell now carries 2.5 um x 2.5 um capacitors. The comparator pair stays at 1.707 V at ff_hot in the same runs.
