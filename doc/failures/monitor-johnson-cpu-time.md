# Monitor bench on the Johnson prescaler

## Symptom

With the Johnson divide-by-8 in place of the ripple prescaler, the monitor bench read correct counts
and cycle counts at typ_1p20V_25C (commit c455ebf) but took 13.98 CPU minutes for its six cases,
against 11.25 on the ripple prescaler and an aim of 5 a corner.

## Cause

All four flip-flops of a Johnson counter are clocked by the phase, where the ripple prescaler had
one, so the cell puts 50 transistors on the input rate against about a dozen. In a 200 ns run of the
analog part alone the prescaler took about 7 of the deck's 10 CPU seconds once the dummy divider
stage was gone, and the dummy stage's three flip-flops took a third of the whole deck's time.

## Fix

The dummy stage is replaced by its twelve clocked gates as one pmos and one nmos of the kit at 5/6 of
their widths, which put the ph90 crossings within 0.1 ps of the whole stage on average. The bench
runs four cases (both ratios exact, 2 % low at N = 16 and 2 % high at N = 20) at 25 steps a cycle,
since it counts edges and reads no crossing time. Run one corner at a time it took 5.19 CPU minutes
at typical, 4.06 at slow and 4.76 at fast (commits 34119dd and 93af294), with the same counts as
before. Typical stays near the aim of 5, and the time moves by about 10 % with the load of other
runs on the machine.
