# Combined node pinned near a rail

With three tied inverters alone, the combined node sat within 0.15 V of ground or of vdd as soon as the ring nodes idled off mid-rail (for example 0.35 to 1.15 V), and its swing fell below 0.1 V. The tied outputs only see the small difference of the pull-up and pull-down currents, so any offset between the ring's common mode and the inverters' trip point drives the node into a rail. A shorted inverter (pmos 1.2 um, nmos 0.6 um) was added on the combined node. It holds the node near mid-rail and keeps 0.2 to 0.3 V of swing for ring levels from 0.25 to 0.95 V up to full swing, and the AC-coupled amplifier ignores the remaining offset.
