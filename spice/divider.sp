* feedback divider, N = 16 + P with P = p3 p2 p1 p0

.subckt divider fin p0 p1 p2 p3 fout vdd vss

* 2/3 chain, fastest cell first
x1 fin mod1 p0 f1 mod0 vdd vss div23_tspc
x2 f1 mod2 p1 f2 mod1 vdd vss div23
x3 f2 mod3 p2 f3 mod2 vdd vss div23
x4 f3 vdd p3 f4 mod3 vdd vss div23

* output
* The first cell's modulus output is taken because it is retimed by fin, so its
* rising edge has one fixed delay from fin whatever the ratio.
xbuf fout mod0 vdd vss sg13g2_buf_2

* estimated wire loads
xw1 f1 vss cparasitic c=3f
xw2 f2 vss cparasitic c=3f
xw3 f3 vss cparasitic c=3f
xw4 mod1 vss cparasitic c=3f
xw5 mod2 vss cparasitic c=3f
xw6 mod3 vss cparasitic c=3f
xw7 mod0 vss cparasitic c=3f

.ends divider
