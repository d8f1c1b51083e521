# Duty skew from a transistor feedback element

The first swing amplifier biased its gain stage through a long, narrow transmission gate (0.15/3 um devices). Its conductance depends on which side is high, so the average feedback current is only zero with the output high for about 65 % of the cycle, and the outputs came out at 36 to 41 % duty at 1.0 GHz. The feedback element was replaced by an rppd resistor of about 100 kOhm. A linear resistor forces the mean of the amplifier input to equal the mean of its output, which pulls the duty cycle toward 50 % and brought it to 49 to 51 % at every corner on the combiner_swing testbench.
