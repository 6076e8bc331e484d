# Bootstrap cbot dipped below ground

With MRST at 2 um and MTOP at 2 um, cbot fell to -0.13 V at ff_hot when sample rose. MKICK, MRST and MINP had their gates at vdd at that moment, so their gate-oxide voltage reached 2.11 V.

The cause was the charge sharing between CB and the switch gates. ctop dropped by about 0.3 V in half a nanosecond, and CB coupled that step into cbot faster than MRST could hold it.

MRST was widened to 6 um, MTOP was narrowed to 1 um and MKICK was given a 0.5 um length, so the sharing takes longer and cbot is held harder. The dip is now about -0.03 V at ff_hot.
