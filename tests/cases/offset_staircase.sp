offset measures on a synthetic decision staircase
.param tfirst=3n tperiod=1.5n tsample=0.6n
* held at each sample instant, opposite in between, so a mistimed measure reads the wrong side
vout out 0 pwl(0.000n 1 3.490n 1 3.500n 0 3.700n 0 3.710n 1 4.990n 1 5.000n 0 5.200n 0 5.210n 1 6.490n 1 6.500n 0 6.700n 0 6.710n 1 7.990n 1 8.000n 0 8.200n 0 8.210n 1 9.490n 1 9.500n 0 9.700n 0 9.710n 1 10.990n 1 11.000n 0 11.200n 0 11.210n 1 12.490n 1 12.500n 0 12.700n 0 12.710n 1 13.990n 1 14.000n 0 14.200n 0 14.210n 1 15.490n 0.8 15.500n 0.2 15.700n 0.2 15.710n 0.8 16.990n 0.1 17.000n 0.9 17.200n 0.9 17.210n 0.1 18.490n 0 18.500n 1 18.700n 1 18.710n 0 19.990n 0 20.000n 1 20.200n 1 20.210n 0 21.490n 0 21.500n 1 21.700n 1 21.710n 0 22.990n 0 23.000n 1 23.200n 1 23.210n 0)
voutb outb 0 pwl(0.000n 0 3.490n 0 3.500n 1 3.700n 1 3.710n 0 4.990n 0 5.000n 1 5.200n 1 5.210n 0 6.490n 0 6.500n 1 6.700n 1 6.710n 0 7.990n 0 8.000n 1 8.200n 1 8.210n 0 9.490n 0 9.500n 1 9.700n 1 9.710n 0 10.990n 0 11.000n 1 11.200n 1 11.210n 0 12.490n 0 12.500n 1 12.700n 1 12.710n 0 13.990n 0 14.000n 1 14.200n 1 14.210n 0 15.490n 0.5 15.500n 0.5 15.700n 0.5 15.710n 0.5 16.990n 1 17.000n 0 17.200n 0 17.210n 1 18.490n 1 18.500n 0 18.700n 0 18.710n 1 19.990n 1 20.000n 0 20.200n 0 20.210n 1 21.490n 1 21.500n 0 21.700n 0 21.710n 1 22.990n 1 23.000n 0 23.200n 0 23.210n 1)
rout out 0 1meg
routb outb 0 1meg
.end
