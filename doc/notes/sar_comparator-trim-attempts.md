# Comparator trim from paired gate capacitors and from an auxiliary pair

After the element runs of the note 'Comparator trim step spreads over the corners', three more trims were tried on scratch copies of the comparator. None was kept, so the comparator still has no trim pins, and the calibration's transistor rows stand in `signoff/pending`.

Every figure here is a threshold found by bisection on the input (14 steps over ±30 mV, or 13 over ±20 mV) in the circuit of the comparator testbench, both arrays as the top-plate load, run in plain ngspice 45 on one thread with the corner settings that `signoff sim` writes, on the schematic, 2026-12-25. A positive threshold means that the comparator favours outn.

## Paired gate capacitors

Each bit had two nfet_01v8 gate capacitors on the same integration node (source and drain on di), one driven by the trim bit and one by its complement, so a bit moved only the difference of their areas. The base width was 1 µm, so that every device stays in one model bin at L = 0.15 µm, and the larger device of bit k was 40 nm × 2^k wider. A fixed pair took out the half step, so that code 32 balanced the two sides on paper.

| Code | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0 | +7.54 mV | +4.16 mV | +4.80 mV |
| 31 | +0.49 mV | | |
| 32 | +0.33 mV | +0.14 mV | +3.84 mV |
| 63 | -8.00 mV | -4.09 mV | -6.39 mV |

The mean step is 0.246 mV at tt and 0.131 mV at ss_cold, a ratio of 1.88. At ff_hot the lower half of the code range moves the threshold by 0.96 mV only, and code 32 sits 3.84 mV from zero, so the pairs do not cancel there. The cause at ff_hot was not found.

## Auxiliary pair

A pfet_01v8_lvt pair of 2 µm / 0.5 µm was added beside the input pair, on the same tail, with its gates on ideal sources at vcm ± δ/2. The threshold moved by -0.067 mV per mV of δ at tt and -0.050 mV at ff_hot, which would hold a step over the corners, but at ss_cold it moved by +0.43 mV per mV and the threshold sat at -4.95 mV with δ = 0. The input pair's gates are kicked by the rising tail while the auxiliary gates were held ideal, and that difference is the likely cause. A trim of this kind also needs a reference ladder around vcm inside the comparator, which changes the cell's ports.

## Current pair from the tail

Two pfet_01v8 devices of 0.52 µm and 0.42 µm width and 1 µm length fed di_p from the tail, one on at a time. Swapping them moved the threshold by +0.32 mV at tt, -0.64 mV at ss_cold and -1.85 mV at ff_hot, so even the sign changes over the corners.

## Where this leaves the trim

A trim that acts on the integration nodes scales with I/gm of the input pair, which follows absolute temperature in weak inversion, so its step spreads by 1.7 or more against the 1.55 that the range and step limits leave with six bits. A trim in the voltage domain of the input pair, for example an auxiliary pair on a resistor ladder referenced to vcm with its gates decoupled against the kick, is the route left. It was not built in this change.
