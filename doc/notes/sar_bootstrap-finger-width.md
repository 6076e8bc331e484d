# Bootstrap switch fingers in a bad model bin

With 3 um fingers, MS6 (6 um in two fingers) failed the BSIM parameter check at ff_hot (u0 and pclm negative at 125 C). The sign-off start-up file turns the model check off, so the run finished without a warning and simulated that device with an invalid mobility.

The switches now use fingers of 2 um at most, and an operating point of the ff_hot deck with the model check on reports no fatal parameter. If you resize the switches, rerun that check.
