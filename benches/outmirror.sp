outmirror: 1:2 ratio and 2 Im removal at a full-scale output of 22.5 uA
.include circuits/muldiv_outmirror.spice

* bias from ibias
Iib 0 vbn dc 10u
Rib vbn 0 100meg
Cib vbn 0 1p
Xbias vdd 0 vbn vcp gr vcn muldiv_bias

* Half of full scale drawn from the diode, as the core's flip would, measured at
* the pin so that the source's own 100 MOhm counts as signal and not as error.
Vfeed gn feed 0
Ifeed feed 0 dc 11.25u
Rfeed feed 0 100meg
Cfeed feed 0 1p

* copy of the core's Im sink, three units and its cascode
XNM1 nm vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=25 l=12 ad=7.25 as=7.25 pd=50.6 ps=50.6
XNM2 nm vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=25 l=12 ad=7.25 as=7.25 pd=50.6 ps=50.6
XNM3 nm vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=25 l=12 ad=7.25 as=7.25 pd=50.6 ps=50.6
XNMC gn vcn nm 0 sky130_fd_pr__nfet_g5v0d10v5 w=25 l=1 ad=7.25 as=7.25 pd=50.6 ps=50.6

* PFC current-loop input
Vsense iout pin 0
Rload pin load 1k
Vload load 0 {vload}
Cload iout 0 5p

Vdd vdd 0 {vdd}
Xdut vdd 0 gn vcp vcn vbn iout muldiv_outmirror

.control
op
let feed_ua = i(Vfeed)*1e6
let iout_ua = i(Vsense)*1e6
let ratio_err_pct = (i(Vsense) - 2*i(Vfeed))/22.5e-6*100
print feed_ua iout_ua ratio_err_pct
.endc
.end
