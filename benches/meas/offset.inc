* outputs at the end of each firing of the staircase
.meas tran one0 find v(out) at={tfirst+0*tperiod+tsample}
.meas tran zero0 find v(outb) at={tfirst+0*tperiod+tsample}
.meas tran one1 find v(out) at={tfirst+1*tperiod+tsample}
.meas tran zero1 find v(outb) at={tfirst+1*tperiod+tsample}
.meas tran one2 find v(out) at={tfirst+2*tperiod+tsample}
.meas tran zero2 find v(outb) at={tfirst+2*tperiod+tsample}
.meas tran one3 find v(out) at={tfirst+3*tperiod+tsample}
.meas tran zero3 find v(outb) at={tfirst+3*tperiod+tsample}
.meas tran one4 find v(out) at={tfirst+4*tperiod+tsample}
.meas tran zero4 find v(outb) at={tfirst+4*tperiod+tsample}
.meas tran one5 find v(out) at={tfirst+5*tperiod+tsample}
.meas tran zero5 find v(outb) at={tfirst+5*tperiod+tsample}
.meas tran one6 find v(out) at={tfirst+6*tperiod+tsample}
.meas tran zero6 find v(outb) at={tfirst+6*tperiod+tsample}
.meas tran one7 find v(out) at={tfirst+7*tperiod+tsample}
.meas tran zero7 find v(outb) at={tfirst+7*tperiod+tsample}
.meas tran one8 find v(out) at={tfirst+8*tperiod+tsample}
.meas tran zero8 find v(outb) at={tfirst+8*tperiod+tsample}
.meas tran one9 find v(out) at={tfirst+9*tperiod+tsample}
.meas tran zero9 find v(outb) at={tfirst+9*tperiod+tsample}
.meas tran one10 find v(out) at={tfirst+10*tperiod+tsample}
.meas tran zero10 find v(outb) at={tfirst+10*tperiod+tsample}
.meas tran one11 find v(out) at={tfirst+11*tperiod+tsample}
.meas tran zero11 find v(outb) at={tfirst+11*tperiod+tsample}
.meas tran one12 find v(out) at={tfirst+12*tperiod+tsample}
.meas tran zero12 find v(outb) at={tfirst+12*tperiod+tsample}
.meas tran one13 find v(out) at={tfirst+13*tperiod+tsample}
.meas tran zero13 find v(outb) at={tfirst+13*tperiod+tsample}
