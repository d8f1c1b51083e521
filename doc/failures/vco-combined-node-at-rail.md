# Combined node pinned near a rail

With three tied inverters alone, the combined node sat within 0.15 V of ground or of vdd as soon as the ring nodes idled off mid-rail (for example 0.35 to 1.15 V), and its swing fell below 0.1 V. The tied outputs only see the small difference of the pull-up and pull-down currents, so any offset between the ring's common mode and the inverters' trip point drives the node into a rail. A weak shorted inverter (pmos 0.4 um, nmos 0.2 um) is placed on the combined node to keep it off the rails. A stronger one (1.2 and 0.6 um) held the node better on the stimulus testbenches but cut the swing on the real ring to 43 mV at slow_1p14V_125C, so the weak one was kept.
