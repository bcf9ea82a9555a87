cadet model: periphery rail through the header, on and off
.include "@HEADER@"
.include "@NETLIST@"
.include "@STDCELLS@"
.include "@MEASURES@"

vdd vdd 0 pwl(0 0 2n {vdd})

* the sequencer's timing at 100 MHz: segment 0 on at 10 ns, segment 1 at the falling edge after it, both off
* at 40 ns
.param e=50p
vh0 h0_src 0 pwl(0 {vdd} 10n {vdd} {10n+e} 0 40n 0 {40n+e} {vdd})
vh1 h1_src 0 pwl(0 {vdd} 15n {vdd} {15n+e} 0 40n 0 {40n+e} {vdd})
xh0 hdr_n0 h0_src vdd 0 sg13g2_buf_4
xh1 hdr_n1 h1_src vdd 0 sg13g2_buf_4

xheader hdr_n0 hdr_n1 vdd vddp 0 cadet_header

.save v(hdr_n0) v(vddp)
.tran 0.1n 140n uic
.end
