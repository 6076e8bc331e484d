# Comparator latch decided the wrong sign

The first second stage mirrored the usual double-tail latch: pfet hold devices driven by di kept the latch nodes high, and a clocked nfet tail pulled on the cross-coupled pair as soon as clk rose. With a 1.2 mV input the comparator gave the wrong sign at every corner, and the same wrong sign at 5 mV and 20 mV.

The cause was the latch regenerating while it was still held. The hold pfets (1 um) could not keep the loop gain of the cross-coupled pair below one, so the pair amplified the clock feedthrough on di before the input pair had built up any difference. A 4 um hold device fixed tt and ff_hot, but ss_cold failed again as soon as the latch nfets were lengthened for offset.

The second stage was changed so that di drives two nfet inputs in series under the cross-coupled nfets, above the clocked latch tail, with pfets precharging the latch while clk is low. No current flows in the latch until di passes the nfet threshold, so the first stage always integrates first. The comparator now resolves 20 uV with the right sign at tt, ss_cold and ff_hot.
