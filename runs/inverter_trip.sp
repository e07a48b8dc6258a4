* trip point of an erbank inverter, nfet_01v8_lvt 0.42 um against pfet_01v8 of width wp
.param wp=0.42
.option klu gmin=1e-18
vdd vdd 0 0.5
vin a 0 0
xn y a 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15
.dc vin 0 0.5 0.001
.meas dc trip when v(y)=v(a)
.end
