* Hold and track phases

.subckt sar_phases sample boost hold sample_top sample_switch sample_late boost_switch hold_cdac vdd vss

* order the hold
* At the hold the top plates open on the falling sample, the input switches
* one delay cell later and the VCM switches after two more. At the
* track start the order reverses: the top plates close first while the
* bottom plates still sit at VCM, the VCM switches open one delay cell later
* and the input switches close after two. No plate is left floating while
* its top plate jumps, so no plate kicks the boosted gate below ground.
xsample_buf sample vss vss vdd vdd sample_b sky130_fd_sc_hd__buf_2
xsample_delay1 sample_b vss vss vdd vdd sample_mid sky130_fd_sc_hd__dlygate4sd3_1
xsample_delay2 sample_mid vss vss vdd vdd sample_late sky130_fd_sc_hd__dlygate4sd3_1
xsample_top sample_b vss vss vdd vdd sample_top sky130_fd_sc_hd__buf_2

* gate the input switches
* The offset search tracks with hold high, so the arrays sample VCM on their
* bottom plates and the input switches stay open. hold_late is the gate,
* because the logic's hold can lead its sample by 0.1 ns, and hold_late still
* comes after sample_mid at a conversion's hold.
xsample_switch hold_late sample_mid sample_late vss vss vdd vdd sample_switch sky130_fd_sc_hd__and3b_2

* delay the boost
xboost_buf boost vss vss vdd vdd boost_b sky130_fd_sc_hd__buf_2
xboost_delay boost_b vss vss vdd vdd boost_late sky130_fd_sc_hd__dlygate4sd3_1
xboost_switch boost_late vss vss vdd vdd boost_switch sky130_fd_sc_hd__buf_2

* delay the VCM switches
* The VCM switches close three delay cells after hold rises and open one
* delay cell after it falls. The third cell keeps them a full delay cell
* behind the input switches at the hold, even with hold 0.1 ns ahead of
* sample.
xhold_buf hold vss vss vdd vdd hold_b sky130_fd_sc_hd__buf_2
xhold_delay1 hold_b vss vss vdd vdd hold_mid sky130_fd_sc_hd__dlygate4sd3_1
xhold_delay2 hold_mid vss vss vdd vdd hold_late sky130_fd_sc_hd__dlygate4sd3_1
xhold_delay3 hold_late vss vss vdd vdd hold_last sky130_fd_sc_hd__dlygate4sd3_1
xhold_cdac hold_mid hold_late hold_last vss vss vdd vdd hold_cdac sky130_fd_sc_hd__and3_2

.ends sar_phases
