# Hand rerun of the pump noise deck

The pump noise deck of the model bench at tt (pump_noise.sp) was rerun by hand in another folder to compare UP and DN on and off. The bias leaf's density at vctrl came out 1.06e-21 A^2/Hz at 1 kHz, against 1.33e-25 A^2/Hz in the bench's own rawfile, while the pump's agreed within 3 %.

The bench writes a .spiceinit beside its decks that sets ngbehavior=hsa (among other settings), and the deck was run without it. Only the run with it prints the scale option in its log. Which bias device changes without it was not pursued.

The bench's .spiceinit was copied beside the deck, and the rerun then gave the bench's densities. A deck taken out of a bench folder must be run with that folder's .spiceinit.
