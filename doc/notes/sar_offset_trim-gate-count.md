# Trim gates slowed every bench that holds the trim

The first cut of the trim drew each group's gates in the arrays' break-before-make pattern with a lock between its two drivers, ten kit cells a group and 71 in all. With the cell in the calibration bench, 200 ns at ss_cold took 5.6 s of transient analysis against 1.9 s without it, almost all of it in the matrix load (plain ngspice on a copy of the bench's ss_cold deck, KLU, 2026-12-25).

## Cause

Every kit cell is a few BSIM4 devices that are evaluated at every time step, and the trim's 71 cells outnumbered the rest of the bench's logic. Every converter deck would have paid the same.

## Fix

The groups now share one break-before-make pair made from park and a copy of park delayed by one dlygate4sd3_1. drive rises a delay cell after park falls, when the VCM switches are already off, and falls at once when park rises, a delay cell before they close. Each group then needs only an or2 for its VREF pfet and an and2 for its ground nfet, and the fixed unit's pfet takes drive_b directly. The cell has 17 kit cells in place of 71. A code change while drive is high (a reset of the logic during a hold) now lets the two drivers of a group overlap for about a gate delay, which the lock used to prevent. The trim code moves only while park is high in every search and conversion.

| offset_trim, schematic, ss_cold (`signoff sim signoff/sar_adc.toml offset_trim`) | 71 cells | 17 cells |
|---|---|---|
| trim_step_mv | 0.485 | 0.485 |
| trim_range_mv | 15.01 | 15.01 |
| settle_mv | 0.0012 | 0.0024 |
| driver_overlap_v, with the code swapped while park is low | 0.002 | 0.567 |
| CPU time of the run | 61 s | 40 s |
