# VCM switches of the small capacitors near threshold at ss_cold

The first model records at ss_cold gave a DNL of up to 39 LSB and as many as 299 missing codes over ten mismatch samples, and an SNDR of 37.5 dB in the worst sample at ss, 1.62 V and 125 C (CI run of 2026-12-25, extracted CDAC with the VCM switches of capacitors 4 to 0 at 0.5 um and 0.42 um). Part of that came from the settling fit (note 'Settling fit from the half-way point'), but the settling run itself showed a real slow tail. In sample 1 at ss_cold, top_p was still falling by 0.3 mV/ns 27 ns after capacitor 8 moved, and settled 4.3 mV lower only after about 80 ns, with capacitor 8's own plate already within 0.6 mV of VREF.

## Cause

A run of the same sample with every node saved showed the bottom plates of capacitors 4 to 0 of array P still 40 mV to 96 mV above VCM 27 ns after the step. The step of capacitor 8 lifts the top plate by about 0.3 V, which kicks every plate held at VCM. Each plate is pulled back by its VCM switch, and at ss_cold only the nfet of that switch conducts, with its source at VCM and its gate at vdd. With body effect that device sits near threshold. The small capacitors had minimum devices (0.42 um, and 0.5 um for capacitor 4), whose threshold mismatch is the largest, so in some samples their plates returned with time constants of tens of nanoseconds. The large capacitors' switches, scaled with their capacitors, recovered in time.

## Fix

The VCM switches of capacitors 5 and 4 are now 2 um and those of capacitors 3 to 0 and the dummy 1 um, in the generator and the layout script alike. The cell still passes DRC and LVS, with cdac_ratio from 0.017 to 0.024 LSB and the same area (`signoff run signoff/sar_cdac.toml`, 2026-12-25). The model's settling residue 27 ns after a move is then at most 1.04 mV over ten samples at ss_cold, and model_linearity gives a DNL of 0.28 to 0.41 LSB with no missing code there (`signoff sim signoff/sar_adc.toml model_linearity --corner ss_cold`, 2026-12-25).
