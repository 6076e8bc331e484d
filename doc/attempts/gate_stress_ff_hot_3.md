# gate_stress at ff_hot, attempt 3: the comparator's latch nodes

Once stress_v covered every device, the comparator set the figure at ff_hot with 2.100 V, from the precharge pfets' clock feedthrough onto the latch nodes. Gate capacitors of 1 µm by 0.5 µm on each latch node took the comparator to 2.071 V in convert_dc at ff_hot with the extracted CDAC (`signoff sim`, 2026-12-25), with the CDAC drivers at 2.047 V and the bootstrap cell at 2.039 V. At tt the same change took stress_v from 1.903 V to 1.874 V. The run is in the note 'Latch nodes over the rail from the precharge pfets'.
