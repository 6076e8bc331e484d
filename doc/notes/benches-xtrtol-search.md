# A looser time-step control moved a search by five codes

XSPICE lowers trtol from 7 to 1 whenever an A device is present. Setting it back to 7 with `.option xtrtol=7` cut the calibration bench's search run at ss_cold from 203 s to 129 s of analysis (plain ngspice on a copy of the deck, 2026-12-25), so it was tried in the calibration and offset decks to bring their CPU time toward the plan's budget.

In the offset bench of the first CI run with it, sample 2 found trim code 24 where the same sample had found 29 with trtol at 1, and its zero-input code after the calibration was 510, 2 LSB from 512 (the calibrated_code row allows 1). The other samples moved by one code or none.

## Cause

Not isolated. The likely cause is that the top plates float through each comparison of the search, so a larger integration error in the charge-redistribution steps stays on them as a shift, and a search decides every bit near the comparator's threshold, where a fraction of a millivolt turns comparisons over.

## Fix

Both decks keep the XSPICE default of trtol 1. The CPU that xtrtol would have saved is recorded as missing from the plan's budget in the README's run times.
