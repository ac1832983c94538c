# Model transient run twice in batch mode

With a .tran line in the deck and run in its control block, ngspice -b ran the 1.5 us transient twice. The behavioural loop took 39 s of analysis time against 17 s for one pass. The filter check deck, with .ac and ac in the same way, repeated the analysis after its control block and failed there on vm().

Batch mode runs the deck's own analysis in addition to the commands in the control block.

The loop deck now has no dot analysis and runs tran from its control block, which also loads the OSDI files with pre_osdi. The known-answer decks run their analysis from the control block and end it with quit. The rerun of the loop showed one data set of 368871 rows and 17 s of analysis time.
