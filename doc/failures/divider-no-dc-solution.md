# Divider testbench had no operating point

After the static gate was added, the operating point of the divider and prescaler testbenches failed with gmin and source stepping both giving up. A TSPC flip-flop has a floating node in either clock state, so its dc solution is not defined. Every divider and prescaler run now starts with uic from zero node voltages. The divider gives its first output edge within two output periods of the start, and the ratio is read from the last two periods of a run of 5N + 6 input cycles. A deck that contains the divider or the prescaler needs uic or node sets for the same reason.
