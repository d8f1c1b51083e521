# Divider speed search missed the swallow path

The first search for the highest input frequency ran N = 16 and N = 20 only. Neither makes the first cell divide by 3, so the search reported 2 GHz at the slow corner while N = 17 and N = 21 already failed at 1.6 GHz. The slowest path runs from the rising edge of fin through the first cell's output, the second cell's modulus flip-flop and the first cell's swallow gate, and it must settle within one input period. The search now runs N = 17 first, then 16 and 20, and reports 1.4 GHz at the slow corner.
