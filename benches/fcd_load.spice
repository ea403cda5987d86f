* forwarded-clock driver input, bench fixture
.subckt fcd_load inp inn vfcd vss

* input pair at 2 mA
xqp cn inp e vss npn13G2 Nx=4
xqn cp inn e vss npn13G2 Nx=4
xrt e vss vss rppd w=4e-6 l=4.3e-6 b=0 m=1

* collector loads with a common drop to keep Vce under 1.6 V
xrp cp c0 vss rppd w=4e-6 l=3.6e-6 b=0 m=1
xrn cn c0 vss rppd w=4e-6 l=3.6e-6 b=0 m=1
xrc vfcd c0 vss rppd w=4e-6 l=3.6e-6 b=0 m=1

* 40 fF of wire on each input
xcwp inp vss cap_cmim w=5.16e-6 l=5.16e-6 m=1
xcwn inn vss cap_cmim w=5.16e-6 l=5.16e-6 m=1
.ends fcd_load
