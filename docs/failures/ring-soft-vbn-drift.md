# Ring frequency drifts with a soft vbn

With vbn taken from a single 10 uA unit diode, the ring's start kicked vbn by about 3 mV through the six tails, and vbn took over 60 ns to recover (the tails load it with about 4 pF). The frequency drifted by 2 % over that time, more than a band step, and the measured steps came out between 1.8 % and 4.1 % depending on the corner.

The ring benches now make vbn with forty unit diodes carrying forty units, which gives the unit voltage from a stiff node. The bias block must drive vbn from a similarly low impedance or decouple it well.
