# Amplifier short of full swing and duty on the real ring

The real ring's nodes are near-sinusoidal and rail to rail. Three tied inverters add such inputs almost linearly, so little third harmonic is left. On the vco_phases testbench the combined node carried only 0.13 V at typical and 43 mV at slow_1p14V_125C. One self-biased gain stage and two inverters then gave 42.7 % duty at typical and 24 % duty with a 0.81 V swing at the slow corner. Two changes fixed it. The combiner's nmos was widened to the full 1 um the ring allows, which gives a p to n ratio of 2 and 0.16 to 0.20 V of combined swing. A second AC-coupled, self-biased stage was used in place of the middle inverter, so the stage that sets the duty cycle swings rail to rail. The outputs are now full swing at every corner with 45.9 to 50.4 % duty. A single feedback resistor around all three inverters was also tried, and it oscillated on its own with a DC input, so it was dropped.
