** two-level stress case
.global vbias

.subckt stage in out vdd vss params: wn=1u
* gain stage
XQ1 out in tail vss npn13G2 Nx=1
XM1 tail vbias vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
XR1 vdd out
+ vss rppd w=1u l=2u
xm2 out ctl vdd vdd SG13_HV_PMOS w = 1u l=0.45u ng=1 $ load switch
.ends stage

.SUBCKT Chip VDDA VSS IN OUT EN
Xa IN MID VDDA VSS stage wn=2u
XB MID OUT VDDA VSS STAGE
XM3 EN EN 0 VSS sg13_hv_nmos w=1u l=0.45u ng=1
.ENDS
