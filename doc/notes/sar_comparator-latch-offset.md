# Comparator offset from the latch devices

With 0.5 um by 0.15 um latch nfets in the first second stage (pfet hold devices driven by di), the offset was far above the input pair's share. In a 20-sample mismatch run at tt most samples stayed on one side over a sweep of -8 mV to +8 mV.

A threshold shift of 10 mV on each device in turn showed the cause. The latch nfet referred 0.24 of its shift to the input, and at 0.5 um by 0.15 um its threshold sigma is 43 mV, which alone gives about 15 mV of input-referred sigma.

The same test on the present second stage (di-driven nfet inputs under the latch) refers 0.10 to 0.14 of a second-stage input's shift and 0.02 to 0.04 of a latch nfet's shift to the input. The latch pfets, reset devices and tails refer nothing measurable. The second-stage inputs are therefore 2 um by 0.5 um, the latch nfets 1 um by 0.5 um, and the input pair 32 um by 1 um per side.

A 20-sample run of this design gives 2.2 mV sigma at tt and 2.3 mV at ss_cold. These figures are estimates from ideal input sources and a ramp in 0.33 mV steps, and are not sign-off figures.

The second-stage inputs were widened to 4 um by 0.5 um when the input pair moved into a well of its own on the tail (note 'Comparator input pair over 1.98 V at full scale').
