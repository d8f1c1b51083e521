# Amplifier short of full swing at the slow corner

A self-biased gain stage followed by a single inverter reached only 0.06 to 1.03 V at 1.0 GHz at slow_1p14V_125C when the combined node carried 0.2 V of swing. A second inverter with the same p to n ratio was placed between the gain stage and the output inverter, which gives full swing at 0.8 and 1.0 GHz at every corner. The amplifier now inverts, which the vco level accounts for only through the relative order of the four phases.
