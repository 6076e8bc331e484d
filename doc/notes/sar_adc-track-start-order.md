# Floating plates at the track start kick the boosted gate

The bootstrap testbench at ff_hot gave stress_v = 2.057 V, with the largest pair between vdd and the switch gate at the start of the second track. The gate dipped to -0.077 V.

## Cause

At the track start the top level released the bottom plates from VCM first and then closed the top-plate switches and the input switches together, one delay cell later. After a conversion the top plate sits at 2·VCM − vin, up to 0.6 V away from VCM. When its switch closed, the plates, no longer held and not yet driven through the input switches, followed it: bot8 fell from 0.55 V to 0.05 V within 0.2 ns. The falling plates pulled the switch gates below ground through their overlap capacitance, just as the gate pulldown was released.

## Fix

The track start now runs in the reverse order of the hold: the top plates close first while every bottom plate is still at VCM, the VCM switches open one delay cell later, and the input switches close after a second delay cell (top level, hold-phase cells). The charge that moves the top plate to VCM now circulates between the top-plate switch and the VCM switches, so the VCM buffer sees no net charge from it. The bootstrap testbench closes its top-plate switch 4 ns before the sample edge in the same way.

| Run (bootstrap, schematic, 2026-12-24) | tt | ss_cold | ff_hot |
|---|---|---|---|
| stress_v before (V) | 1.884 | 1.750 | 2.057 |
| stress_v after (V) | 1.843 | 1.776 | 2.027 |

The remaining excess at ff_hot comes from the kit buffer edges, as the note 'Bootstrap oxide stress over 1.98 V at ff_hot' describes.
