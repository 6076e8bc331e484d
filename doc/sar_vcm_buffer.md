# Flipped-voltage-follower VCM buffer

The cell drives vcm for both CDACs from the 0.6 V on vcm_in. The follower M1 (nfet_01v8_lvt) takes its gate from a diode-connected replica MR whose source sits on vcm_in, so vcm follows vcm_in. The shunt device M2 sinks whatever M1 and the standing source MPSTAND deliver to vcm, and its gate is driven from node X (the drain of M1) through a level shift. The decoupling CDEC on vcm absorbs the first part of every switching step, and the loop returns it.

## Ports

| Port | Direction | Function |
|---|---|---|
| vcm_in | input | 0.6 V reference, the source of the replica |
| vcm | inout | Buffered common mode for both CDACs |
| vdd | supply | 1.62 V to 1.98 V |
| vss | supply | Ground |

## Operation

RBIAS (res_high_po) feeds the diode MBIAS from vdd, which gives about 5 uA at tt. The reference has no second stable state, so the bias needs no start-up circuit. The output does need help at power-up: until the follower gate has charged, node X sits high and M2 holds vcm at ground, and afterwards only the standing current would charge the decoupling. The start-up source MSTART, an nfet_01v8 from vdd to vcm with its gate on the follower gate, pushes vcm up while it is far below its level, and sits in weak inversion once vcm is there. MFEED copies the reference into the pfet diode MPBIAS, and every pfet source is a multiple of its 2 um by 1 um finger.

MR carries one pfet unit and M1 carries six, with six fingers of the MR size, so both run at the same current density. MPX supplies six and a half units because MSINK draws half a unit out of node X through RSHIFT. Without that extra half unit M1 would run below the replica density and vcm would sit above vcm_in.

The level shift is the voltage across RSHIFT, so node X sits at the gate-source voltage of M2 plus that drop. The shift scales with (vdd minus the MBIAS gate voltage) times RSHIFT/RBIAS. It is therefore largest at ff_hot, where M2 needs the least gate voltage, and X stays between 1.12 V and 1.21 V at every corner. CSHIFT bypasses RSHIFT so that the loop sees no extra pole at the gate of M2.

The loop runs from vcm through M1 as a common-gate stage to node X and back through M2. CCOMP sets the dominant pole at node X, and RCOMP sets the loop gain above the zero, so the unity-gain frequency is close to gm1 gm2 RCOMP / C(vcm). CGATE holds the gate of M1 while vcm moves.

M2 can sink far more than its standing current, so a VREF step (charge pushed into vcm) is the strong direction. When the load draws charge out of vcm, M2 turns off and only the MPSTAND and MPX currents source it. This weak direction sets the standing current, which must be at least 45 uA at ss_cold for the capacitor 8 step of one array (0.7 pC to 0.85 pC).

## Sizes

| Device | Size (um) | Reason |
|---|---|---|
| RBIAS | res_high_po 0.35 x 220 | 204 kohm, 5 uA at tt |
| MBIAS, MFEED | 2 / 1, 2 fingers | Long for mirror accuracy |
| MSINK | 1 / 1 | Half the reference, drawn through RSHIFT |
| MPBIAS, MPREP | 4 / 1, 2 fingers | One pfet unit each |
| MPX | 26 / 1, 13 fingers | Six units for M1 and half a unit for the shift |
| MPSTAND | 60 / 1, 30 fingers | 52 uA at ss_cold |
| MR | 4 / 0.5, lvt | Replica, one finger of M1 |
| M1 | 24 / 0.5, lvt, 6 fingers | Six replica fingers, VDSAT under 0.11 V |
| M2 | 8 / 0.15, 2 fingers | Carries 70 uA to 140 uA, short for speed |
| RSHIFT | res_high_po 0.35 x 155 | 0.29 V to 0.47 V of shift |
| CSHIFT | cap_mim_m3_1 20 x 20 | 0.8 pF |
| CGATE | cap_mim_m3_1 14 x 14 | 0.4 pF, the follower gate charges in about 100 ns |
| MSTART | 10 / 0.5, 2 fingers | Start-up source, 0.3 uA to 1.8 uA once settled |
| RCOMP | res_high_po 0.69 x 83 | 39 kohm, sets a crossing of 25 MHz to 38 MHz |
| CCOMP | 2 x cap_mim_m3_1 30 x 30 | 3.6 pF, zero near 1 MHz |
| CDEC | 50 x cap_mim_m3_1 30 x 30 | 91 pF, keeps the capacitor 8 dip under 10 mV |

The wire loads CW0 to CW7 are estimates until the cell is drawn. CDEC is about 50000 um2 of MIM and dominates the area.

The operating point below comes from a .op of the cell alone with vcm_in at 0.6 V through 50 ohm, run before MSTART was added and CGATE was halved. MSTART adds 0.3 uA at ss_cold, 0.8 uA at tt and 1.8 uA at ff_hot (operating point of the vcm_step start-up deck).

| Corner | Standing current | M1 current | Node X | Shift | vcm - vcm_in | Power |
|---|---|---|---|---|---|---|
| tt | 73 uA | 28 uA | 1.17 V | 0.38 V | -0.8 mV | 212 uW |
| ss_cold | 52 uA | 20 uA | 1.12 V | 0.29 V | -1.4 mV | 136 uW |
| ff_hot | 97 uA | 38 uA | 1.21 V | 0.47 V | -0.2 mV | 312 uW |

## Testbenches

Both testbenches load vcm with two sar_cdac instances. Their bottom plates reach the inputs through nfet and pfet switches scaled to each capacitor, and every control comes from a kit clock buffer driven through 50 ohm. You can run them with:

```
signoff sim signoff/sar_adc.toml vcm_loop --corner tt --out build/signoff/sar_vcm_buffer -j 1
signoff sim signoff/sar_adc.toml vcm_step --corner tt --out build/signoff/sar_vcm_buffer -j 1
```

vcm_loop breaks the loop at node X by a double injection. A voltage source in series between the drain of M1 and node X and a current source into node X each drive one .ac run. The deck writes the voltage ratio across the source and the share of the injected current that flows into M1's drain for each mode, and `python3 -m sar_measure.loop_gain` combines them into the loop gain and finds every unity-gain crossing. ngspice cannot cut a node inside a subcircuit, so the testbench scales M1 in the cell to a multiplier of 1e-12 and places a copy of M1 at the top level, with its drain on the injection source. The copy must keep the schematic's size, and the testbench writes no record if the width, length or finger count differs. The loop is run once in track (top plates on vcm, bottom plates on the input) and once in conversion (bottom plates on vcm, top plates floating), and the worse margin is printed.

vcm_step first holds at +FS and then moves capacitor 8 of array P to VREF (the strong direction) and capacitor 8 of array N to ground (the weak direction). A second transient holds at -FS from its own operating point. Each error is v(vcm) 25 ns after the source edge, taken against both the level just before the edge and the level at least 50 ns later, whichever is farther. A third transient ramps vdd from 0 V in 20 ns, as the converter rig does, with every node at zero. It prints the time after which vcm stays within 1.17 mV of its operating point, and checks vcm and node X at 3 us.

| Figure | Meaning |
|---|---|
| phase_margin_deg | Phase margin of the worse mode, at least 55 deg |
| unity_gain_mhz | Unity-gain frequency of that mode |
| unity_crossings | Number of unity-gain crossings from 1 kHz to 10 GHz |
| m1_margin_v | VDS of M1 less its VDSAT at the operating point |
| error_hold_pos_mv, error_hold_neg_mv | Hold transfer at +FS and -FS |
| error_p_mv, error_n_mv | Capacitor 8 of array P to VREF, of array N to ground |
| error_mv | Worst of the four, at most 1.17 mV |
| startup_ns | Time from the start of the vdd ramp after which vcm stays within 1.17 mV |
| startup_error_mv, startup_x_error_mv | vcm and node X 3 us after the vdd ramp, against the operating point |

## Results

These figures come from the schematic at each corner, run with the commands above on 2026-12-24, after the start-up source was added. They predate the widening of the CDAC's VREF switches by a quarter on 2026-12-25, which these benches load; the CI run of that day gives the current figures.

| Corner | phase_margin_deg | unity_gain_mhz | unity_crossings | m1_margin_v | error_p_mv | error_n_mv | error_mv | startup_ns |
|---|---|---|---|---|---|---|---|---|
| tt | 66.2 | 32.2 | 1 | 0.49 | 0.24 | 0.47 | 0.47 | 923 |
| ss_cold | 68.3 | 24.6 | 1 | 0.47 | 0.44 | 0.55 | 0.55 | 1220 |
| ff_hot | 65.9 | 36.4 | 1 | 0.50 | 0.14 | 0.26 | 0.26 | 726 |

Conversion is the worse mode at every corner, by 2 deg to 3 deg. The hold transfers give under 0.01 mV because the two arrays cancel. vcm and node X are within 0.01 mV of the operating point 3 us after the vdd ramp at every corner. One vcm_loop run takes about 15 s of CPU and one vcm_step run about 25 s.

The present cell was run at the five crossings of the ranges on 2026-12-25 (`make crossings`, with the extracted CDAC). The phase margin was 66.8 deg to 70.7 deg with one unity-gain crossing each, vcm_step's error 0.49 mV to 0.69 mV, the start-up 773 ns to 1164 ns, and M1's margin at least 0.358 V. The guide 'Crossings of the operating ranges' holds the table.

With the patch tests/faults/vcm_no_compensation.patch, which leaves CCOMP out, the margin at tt is 32.8 deg, so vcm_phase_margin catches the compensation fault.

## Limitations

The loop testbench alters M1 by its schematic name (xbuffer.xm1), so it runs only while the buffer is simulated from its schematic.

The compensation zero leaves a closed-loop pole near 1 MHz, which gives a tail of about 0.1 mV that decays over a few hundred nanoseconds after each step. It is included in the error because the error is taken against both levels.

After a 20 ns vdd ramp, vcm takes up to 1220 ns (ss_cold) to stay within 1.17 mV of its level, most of it the doublet's tail after an overshoot of up to 29 mV. The converter therefore needs a power-up time: the rigs hold rst_n low for 540 ns after the ramp starts, and the warm-up conversion absorbs the rest (design note 'VCM buffer started too slowly for the first conversions').
