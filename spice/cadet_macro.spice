* cadet_macro: 8 x 8 SRAM with power-gated periphery

.subckt cadet_macro CLK EN WE A0 A1 A2 D0 D1 D2 D3 D4 D5 D6 D7 TRIM0_3 TRIM0_2 TRIM0_1 TRIM0_0 TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0 TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0 TRIM3_3 TRIM3_2 TRIM3_1 TRIM3_0 TRIM4_3 TRIM4_2 TRIM4_1 TRIM4_0 TRIM5_3 TRIM5_2 TRIM5_1 TRIM5_0 TRIM6_3 TRIM6_2 TRIM6_1 TRIM6_0 TRIM7_3 TRIM7_2 TRIM7_1 TRIM7_0 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 HDR_N0 HDR_N1 CLAMP ISO PRE_HOLD VDD VSS

* periphery supply
xheader HDR_N0 HDR_N1 VDD VDDP VSS cadet_header

* control and row path
xcontrol CLK EN WE A0 A1 A2 D0 D1 D2 D3 D4 D5 D6 D7 PRE_HOLD AQ0 AQ1 AQ2 DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 WLEN PRE_N WEN SAE READ_END VDDP VSS cadet_control
xdecoder AQ0 AQ1 AQ2 WLEN READ_END WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 VDDP VSS cadet_decoder
xclamp CLAMP WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 VSS cadet_wl_clamp

* columns
xcol0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 PRE_N WEN DQ0 SAE TRIM0_3 TRIM0_2 TRIM0_1 TRIM0_0 OUT0 OUTB0 VDD VDDP VSS cadet_column
xcol1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 PRE_N WEN DQ1 SAE TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0 OUT1 OUTB1 VDD VDDP VSS cadet_column
xcol2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 PRE_N WEN DQ2 SAE TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0 OUT2 OUTB2 VDD VDDP VSS cadet_column
xcol3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 PRE_N WEN DQ3 SAE TRIM3_3 TRIM3_2 TRIM3_1 TRIM3_0 OUT3 OUTB3 VDD VDDP VSS cadet_column
xcol4 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 PRE_N WEN DQ4 SAE TRIM4_3 TRIM4_2 TRIM4_1 TRIM4_0 OUT4 OUTB4 VDD VDDP VSS cadet_column
xcol5 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 PRE_N WEN DQ5 SAE TRIM5_3 TRIM5_2 TRIM5_1 TRIM5_0 OUT5 OUTB5 VDD VDDP VSS cadet_column
xcol6 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 PRE_N WEN DQ6 SAE TRIM6_3 TRIM6_2 TRIM6_1 TRIM6_0 OUT6 OUTB6 VDD VDDP VSS cadet_column
xcol7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 PRE_N WEN DQ7 SAE TRIM7_3 TRIM7_2 TRIM7_1 TRIM7_0 OUT7 OUTB7 VDD VDDP VSS cadet_column

* output latches and isolation
xout0 OUT0 OUTB0 ISO Q0 VDDP VDD VSS cadet_output
xout1 OUT1 OUTB1 ISO Q1 VDDP VDD VSS cadet_output
xout2 OUT2 OUTB2 ISO Q2 VDDP VDD VSS cadet_output
xout3 OUT3 OUTB3 ISO Q3 VDDP VDD VSS cadet_output
xout4 OUT4 OUTB4 ISO Q4 VDDP VDD VSS cadet_output
xout5 OUT5 OUTB5 ISO Q5 VDDP VDD VSS cadet_output
xout6 OUT6 OUTB6 ISO Q6 VDDP VDD VSS cadet_output
xout7 OUT7 OUTB7 ISO Q7 VDDP VDD VSS cadet_output

* estimated wire loads of the routing outside the drawn columns, at 0.15 fF/um: wordlines 10 um from the decoder,
* column controls 20 um from the control, data 30 um
xwire_wl0 WL0 VSS cparasitic c=1.5f
xwire_wl1 WL1 VSS cparasitic c=1.5f
xwire_wl2 WL2 VSS cparasitic c=1.5f
xwire_wl3 WL3 VSS cparasitic c=1.5f
xwire_wl4 WL4 VSS cparasitic c=1.5f
xwire_wl5 WL5 VSS cparasitic c=1.5f
xwire_wl6 WL6 VSS cparasitic c=1.5f
xwire_wl7 WL7 VSS cparasitic c=1.5f
xwire_pre_n PRE_N VSS cparasitic c=3f
xwire_wen WEN VSS cparasitic c=3f
xwire_sae SAE VSS cparasitic c=3f
xwire_dq0 DQ0 VSS cparasitic c=4.5f
xwire_dq1 DQ1 VSS cparasitic c=4.5f
xwire_dq2 DQ2 VSS cparasitic c=4.5f
xwire_dq3 DQ3 VSS cparasitic c=4.5f
xwire_dq4 DQ4 VSS cparasitic c=4.5f
xwire_dq5 DQ5 VSS cparasitic c=4.5f
xwire_dq6 DQ6 VSS cparasitic c=4.5f
xwire_dq7 DQ7 VSS cparasitic c=4.5f

.ends cadet_macro
