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

When boost rises, MRST releases cbot and the low-threshold pair MINN and MINP connects it to vin. ctop and the gate rise by vin, and MFOL keeps pg at vin so that MTOP sees only the CB voltage. The gate then stays at about vin + 0.8 vdd until sample falls.

When sample falls, MOFFL and MOFFH pull the gate down and MRST grounds cbot on the same edge. ctop drops with cbot, and MCHG recharges it to vdd during the hold.

Note that the boost is applied only after the plates have had one cycle to approach vin. A plate parked at 0.6 V would otherwise see the full boosted gate (about 2.8 V at ff_hot with vin = 1.2 V).

The switch bodies and the MFOL body are tied to cbot, which requires an isolated p-well in deep n-well. cbot is at vss while the gate is low or unboosted and equals vin while it is boosted, so no gate has more than the CB voltage against its body. With the bodies at vss the gate-to-body voltage would reach vin + 0.8 vdd, about 2.8 V at ff_hot. The well junction capacitance is not yet in the schematic and must be added from layout.

### Reset latch

MRST and MINP are driven by a latch output (boost_b), and MINN by its inverse (boosting). boost_b falls only while boost and sample are both high (MLC and MLN in series) and rises only when sample falls (MLS). MLK and MLB hold it high through the track start, and the weak MKN holds it low from the end of boost to the end of sample.

| Phase | sample | boost | boost_b | cbot |
|---|---|---|---|---|
| Hold | Low | Low | High | vss |
| Track start | High | Low | High, held by MLK and MLB | vss |
| Boosted track | High | High | Low | vin |
| Boost ended first | High | Low | Low, held by MKN | vin, through MINN and MINP |
| Sample ended first | Low | High | High | vss |

The cbot reset therefore starts on the sample edge that pulls the gate down, whichever of boost and sample falls first. In the top level boost_switch falls about 80 ps before sample_switch.

You must keep the reset in step with the gate pulldown. If cbot is grounded under a boosted gate, the switch oxide sees vin + 0.8 vdd. If the gate falls while cbot stays at vin, ctop stays boosted and MCHG, MPU and MTOP see the same voltage. MLS is sized for that balance (design note 'Body reset ahead of the gate pulldown at the hold').

## Sizes

| Device | Size (um) | Reason |
|---|---|---|
| MS8 to MS0, MSd | 24, 12, 6, 3, 1.5, 0.75, then 0.42 | Width follows the group, 0.42 um floor, fingers of 2 um at most |
| CB | 16 x 16 | About six times the gate load |
| MRST | 6 | Holds cbot near ground while CB shares its charge |
| MLS | 1 | Turns MRST on while MOFFL pulls the gate down, 0.42 um lags it |
| MLK, MLB | 1 each | Hold boost_b high against the cbot kick at the track start |
| MLC, MLN | 1 each | Pull boost_b low as boost rises |
| MKN | 0.42, length 0.5 | Weak, so MLS overrides it |
| MQP, MQN | 1 and 0.5 | Drive MINN |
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
| latch_stress_v | The same for the pairs of the reset latch that stress_v does not list |
| bootstrap_uw | Average power of the cell from vdd |

The sample inverter and MOFFH are included in stress_v. The kit buffers that drive the cell are not, but their overshoot on sample and boost is, because it lands on gates of the cell.

## Results

Schematic, bootstrap testbench, one `signoff sim` run per corner on 2026-12-25, about 10 s of CPU each.

| Corner | track_error_mv | tau_ns | array_tau_ns | gate_drive_v | stress_v | latch_stress_v | bootstrap_uw |
|---|---|---|---|---|---|---|---|
| tt | 0.00003 | 0.112 | 1.33 | 1.46 | 1.831 | 1.879 | 0.92 |
| ss_cold | 0.00001 | 0.140 | 2.15 | 1.36 | 1.788 | 1.746 | 0.76 |
| ff_hot | 0.0005 | 0.094 | 0.99 | 1.57 | 2.034 | 2.042 | 2.09 |

At the crossing ff_hot_passives_high the same testbench gives stress_v = 2.034 V and latch_stress_v = 2.042 V, and at ss_hot_low array_tau_ns = 1.887, as before the reset latch (CDAC schematic). With the extracted CDAC the crossings give 2.024 V, 2.042 V and 2.047 ns (guide 'Crossings of the operating ranges'). In convert_dc (schematic, 2026-12-25) the larger of the two cells reaches 1.870 V at tt, 1.839 V at ss_cold and 2.043 V at ff_hot, with dc_error_lsb at 1.003, 1.004 and 0.996.

The figures at ff_hot are over 1.98 V and stay open (design note 'Bootstrap oxide stress over 1.98 V at ff_hot'). The track error at ss_cold was 0.17 mV until the CDAC top-plate switch was widened (design note 'Bootstrap track error at ss_cold set by the CDAC top switch').
