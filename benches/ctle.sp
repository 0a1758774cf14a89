* ctle boost bench
* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Xbias iref vbn vdd 0 bias

* SOURCE
* 100 ohm differential source, AC coupled so rx_term sets the input CM
Vsp srcp 0 dc 0 ac 0.5
Vsn srcn 0 dc 0 ac 0.5 180
Rsp srcp drvp 50
Rsn srcn drvn 50
Ccp drvp inp 100n
Ccn drvn inn 100n

* CODE AND CALIBRATION PINS
Rc0 c0 vdd 1k
Rc1 c1 vdd 1k
Rc2 c2 vdd 1k
Rcal cal_en 0 1k

* DEVICE UNDER TEST
Xterm inp inn vdd 0 rx_term
Xctle inp inn outp outn c0 c1 c2 cal_en vbn vdd 0 ctle

* LOAD
* both summers, taps off, each output loaded as by three slicers
Xsume outp outn sep sen 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vbn vdd 0 summer
Xsumo outp outn sop son 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vbn vdd 0 summer
Csep sep 0 45f
Csen sen 0 45f
Csop sop 0 45f
Cson son 0 45f

.control
set num_threads=1
ac dec 50 100 10e9
let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
meas ac gain_1k find gain at=1e3
meas ac gain_800m find gain at=800e6
let boost_db = gain_800m - gain_1k
echo "boost_db = $&boost_db"
.endc
.end
