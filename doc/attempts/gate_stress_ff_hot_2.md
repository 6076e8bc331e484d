# gate_stress at ff_hot, attempt 2: the kit drivers of the bootstrap cell

The kit cells that drive the bootstrap cell overshoot the rail themselves (boost_switch, a buf_2, reaches 2.040 V and sample_switch, an and2_2, 2.018 V). convert_dc at ff_hot with the extracted CDAC (2026-12-25) was run with boost_switch on a buf_1 and sample_switch on an and2_1, which gave 2.032 V, and with boost_switch on a dlygate4sd3_1, which gave 2.094 V. Neither reaches 1.98 V. The runs are in the note 'Bootstrap oxide stress over 1.98 V at ff_hot', section In the converter.
