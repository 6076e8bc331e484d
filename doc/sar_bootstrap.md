# Bootstrapped input switch

The cell connects vin to the bottom plates of one CDAC while sample is high. Each capacitor group has its own nfet_01v8 switch, and all of them share one boosted gate (net `gate`). A boost capacitor CB (cap_mim_m3_1, 16 um x 16 um) is charged to vdd while sample is low and is then placed between vin and the gate, so the switches see about 0.8 vdd of gate drive at any input level.

## Ports

| Port | Direction | Function |
|---|---|---|
| vin | inout | Input, shared by every switch and by the CB bottom-plate path |
| sample | input | High closes the switches (states 0 to 3) |
| boost | input | High boosts the gate, rises one clock cycle after sample and falls with it |
| bot8 to bot0 | inout | Bottom plates of capacitors 8 to 0 |
| botd | inout | Bottom plate of the dummy unit |
| vdd, vss | supply | 1.62 V to 1.98 V |

## Operation

While sample is low, MOFFH and MOFFL hold the gate at vss, MRST grounds the CB bottom plate (cbot), and MCHG charges the CB top plate (ctop) to vdd. MPU ties pg to ctop, so MTOP stays off.

When sample rises, MKICK pulls pg to cbot, MTOP turns on and CB shares its charge with the gate. The switches then conduct with an unboosted gate near vdd, and the plates start to move from VCM towards vin. cbot is still grounded because boost is low.

When boost rises, MRST releases cbot and the low-threshold pair MINN and MINP connects it to vin. ctop and the gate rise by vin, and MFOL keeps pg at vin so that MTOP sees only the CB voltage. The gate then stays at about vin + 0.8 vdd until sample and boost fall together.

Note that the boost is applied only after the plates have had one cycle to approach vin. A plate parked at 0.6 V would otherwise see the full boosted gate (about 2.8 V at ff_hot with vin = 1.2 V).

The switch bodies and the MFOL body are tied to cbot, which requires an isolated p-well in deep n-well. cbot is at vss while the gate is low or unboosted and equals vin while it is boosted, so no gate has more than the CB voltage against its body. With the bodies at vss the gate-to-body voltage would reach vin + 0.8 vdd, about 2.8 V at ff_hot. The well junction capacitance is not yet in the schematic and must be added from layout.

## Sizes

| Device | Size (um) | Reason |
|---|---|---|
| MS8 to MS0, MSd | 24, 12, 6, 3, 1.5, 0.75, then 0.42 | Width follows the group, 0.42 um floor, fingers of 2 um at most |
| CB | 16 x 16 | About six times the gate load |
| MRST | 6 | Holds cbot near ground while CB shares its charge |
| MTOP | 1 | Slow charge sharing, which limits the cbot dip |
| MKICK | 0.42, length 0.5 | Slow pg fall for the same reason |
| MOFFH, MOFFL | 2 each | Gate off in about 1 ns, MOFFH keeps MOFFL within vdd |
| MINN, MINP | 2 each, low threshold | Together they pass 0 V to 1.2 V at ss_cold |

Every length not listed is 0.15 um (0.35 um for MINP).

## Testbench

The testbench `bootstrap` drives the cell with one sar_cdac in sample mode, with the top plate at vcm through its own switch and the plates parked at vcm by the CDAC between tracks. sample, boost, sample_top and hold come from kit clock buffers driven through 50 ohm with 0.5 ns edges, and vin comes through 100 ohm. As in the top level, the top plate closes before the plates leave VCM, 4 ns ahead of sample. Three conversions run at 0 V, 0.6 V and 1.2 V, and each track carries a 10 mV input step 60 ns after it starts.

You can run it with:

```
signoff sim signoff/sar_adc.toml bootstrap --corner tt --out build/signoff/sar_bootstrap -j 1
```

| Figure | Meaning |
|---|---|
| track_error_mv | Largest difference between vin and bot8 or bot0 at the end of the track |
| tau_ns | bot8 switch resistance, fitted over the boosted track, times capacitor 8 |
| array_tau_ns | Settling of bot8 itself after the 10 mV step, source and top switch included |
| capacitance8_pf | Capacitor 8 from its charge over the first track |
| gate_drive_v | Smallest gate-to-vin voltage at the end of the track |
| stress_v | Largest gate-to-source, gate-to-drain or gate-to-body voltage of any MOSFET in the cell |
| bootstrap_uw | Average power of the cell from vdd |

The inverters and MOFFH are included in stress_v. The kit buffers that drive the cell are not.

## Results

Schematic, bootstrap testbench, one `signoff sim` run per corner on 2026-12-24, about 30 s of CPU each. They predate the widening of the CDAC's VREF switches by a quarter on 2026-12-25, which these benches load; the CI run of that day gives the current figures.

| Corner | track_error_mv | tau_ns | array_tau_ns | gate_drive_v | stress_v | bootstrap_uw |
|---|---|---|---|---|---|---|
| tt | 0.00003 | 0.112 | 1.34 | 1.46 | 1.843 | 0.81 |
| ss_cold | 0.00001 | 0.139 | 2.15 | 1.36 | 1.776 | 0.60 |
| ff_hot | 0.0005 | 0.094 | 0.99 | 1.57 | 2.027 | 1.66 |

stress_v at ff_hot is 47 mV over 1.98 V and stays open (design note 'Bootstrap oxide stress over 1.98 V at ff_hot'). The track error at ss_cold was 0.17 mV until the CDAC top-plate switch was widened (design note 'Bootstrap track error at ss_cold set by the CDAC top switch').
