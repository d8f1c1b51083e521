# Window comparator reference left floating while switching taps

The first window comparator gave each comparator its reference through two transmission gates, one to the threshold tap and one to the release tap, driven by the comparator's own output inverters. On a slow ramp at -40 C the low comparator settled with its second stage at the inverter trip point. Both gates were then off, so the reference node floated and was dragged along with vctrl through the gate and tail capacitance. The comparator stayed balanced and fired 15 mV late.

The gates were replaced by one shunt switch per comparator across a 5 kOhm ladder segment. The reference is now the tap itself and never floats, and a half-on switch only pushes the tap further in the firing direction.
