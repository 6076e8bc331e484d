# VCM buffer started too slowly for the first conversions

In the first whole-converter run at tt, the largest gate-oxide voltage was 2.045 V on the comparator's input pair, over the 1.98 V limit. It came from the warm-up conversion, not from a fault of the comparator.

The cause was the VCM buffer's start-up. The converter rig ramps vdd in 20 ns and released rst_n at 40 ns. The buffer's bias took about 100 ns to form, and the replica charged the follower gate (0.8 pF of CGATE) from one 5 uA unit, so M1 stayed off for about 300 ns. Meanwhile node X sat high, M2 pulled vcm to ground, and once M1 turned on only the standing current (73 uA at tt) charged the 91 pF of decoupling. vcm reached 0.6 V only after about 700 ns at tt, and the top plates sampled near 0 V went to -0.245 V during the warm-up conversion.

The fix has two parts. In the buffer, an nfet_01v8 start-up source MSTART (10 um / 0.5 um) from vdd to vcm takes its gate from the follower gate, so it pushes vcm up while vcm is far below its level and sits in weak inversion once it is there (0.3 uA to 1.8 uA over the corners). CGATE went from 0.8 pF to 0.4 pF, which halves the time the follower gate needs and costs about 5 deg of phase margin (66 deg at tt and ff_hot, 68 deg at ss_cold). vcm_step now ramps vdd in 20 ns as the rig does and prints startup_ns, the time after which vcm stays within 1.17 mV: 923 ns at tt, 1220 ns at ss_cold and 726 ns at ff_hot. The rest of that time is the slow tail of the compensation doublet after the overshoot at the end of the start-up.

In the rig, rst_n now rises at 540 ns, one conversion period later than before. The warm-up conversion then starts with vcm within 29 mV of its level at ss_cold, and the zero-input conversion within 2 mV (vcm_step start-up transient, schematic). Those errors are common to both arrays. The datasheet states the power-up time.

A faster start-up was tried with a 20 um / 0.15 um start-up source and a 0.2 pF CGATE. It gave 1046 ns at ss_cold but drew 30 uA at ff_hot once settled and left 61 deg of phase margin, so it was not kept.
