charge measure with 0.2 fC at the S_rst edge and 0.04 fC at the S_pre edge on an 800 fF summing node
.csparam supply = 1.2
vrst rst 0 pwl(0 1.2 45.4n 1.2 45.6n 0 100.4n 0 100.6n 1.2 145.4n 1.2 145.6n 0)
vpre pre 0 pwl(0 1.2 46.4n 1.2 46.6n 0 101.4n 0 101.6n 1.2 146.4n 1.2 146.6n 0)
vcmp cmp 0 pwl(0 0 47.4n 0 47.6n 1.2 100n 1.2 100.2n 0 147.4n 0 147.6n 1.2)

* sum steps 0.25 mV at the S_rst edge and 0.15 mV at the S_pre edge, where out steps 0.2 mV,
* then settles 0.5 mV low, and out 1.6 mV low (2 times -0.5 mV less 0.24 fC over 400 fF)
vwave wave 0 pwl(0 0.3 45.45n 0.3 45.55n 0.30025 46.45n 0.30025 46.55n 0.3004 47.6n 0.3004 60n 0.2995
+ 100.4n 0.2995 101n 0.3 145.45n 0.3 145.55n 0.30025 146.45n 0.30025 146.55n 0.3004 147.6n 0.3004 160n 0.2995)
vout out 0 pwl(0 0.8 46.45n 0.8 46.55n 0.8002 47.6n 0.8002 60n 0.7984
+ 100.4n 0.7984 101n 0.8 146.45n 0.8 146.55n 0.8002 147.6n 0.8002 160n 0.7984)

* the calibration pulse charges 800 fF
ical 0 cal pulse(0 0 0 20p 20p 1n 1)
ccal cal 0 800f
rcal cal 0 1g
bsum sum 0 v = v(wave) + v(cal)

.control
tran 0.5n 200n
let feedback_capacitance = 400f
.include benches/include/charge_measure.sp
.endc
.end
