# Model sweeps stopped at their plot

`make thd-sweep` ran every model tone and wrote doc/sweeps/thd.csv, then stopped with "No module named 'matplotlib'" when it came to doc/plots/thd.png. The sweep targets installed only numpy and pytest through `make setup`, and matplotlib had been present on the machine where the sweeps were last run, so the gap did not show.

Fix: the thd-sweep and trim-sweep targets install matplotlib themselves, as the plots target already did. Both sweeps were then rerun to the end and wrote their tables and plots.
