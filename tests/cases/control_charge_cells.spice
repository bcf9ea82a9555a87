* two cells, the control with a flat device, instances of its own cells and a wire capacitor
.subckt cadet_ctl_inv A Y VDDP VSS wp=0.3u wn=0.15u
XMP Y A VDDP VDDP sg13_lv_pmos w={wp} l=0.13u ng=1 m=1
XMN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
.ends
.subckt cadet_control CLK D VDDP
+ VSS
xclock_inv CLK CLKN VDDP VSS cadet_ctl_inv wp=0.3u wn=0.15u
xflop_d0 D CLKN VSS VDDP Q QB VDDP VSS cadet_dff wp=0.6u wn=0.2u ws=0.15u
XMPS5 SAE SENSE4 VDDP VDDP sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Xclock_wire_a CLKN VSS cparasitic C=1f
.ends
