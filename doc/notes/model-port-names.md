# Model: rx_bias gained a port while the model's decks were written

**Seen.** The model's CTLE deck stopped with `Too few parameters for subcircuit type "rx_bias"`: during
the session rx_bias gained a CAL input (design review, V4 and P4), after the deck had been written with
the old eleven ports in order.

**Cause.** A positional instance line follows one version of a cell's port list.

**Fix.** model/blocks.py reads each cell's port names from the netlist the deck includes (the cell file,
or $SIGNOFF_NETLIST under signoff) and joins them by name (`instance`); a port the model has no net for
stops the run with its name, never a silent misconnection. CAL is tied low in every model deck.
