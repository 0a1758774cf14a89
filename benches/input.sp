* input return loss bench
* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Xbias iref vbn vdd 0 bias

* PORT
* 100 ohm differential port, DC blocked so the front end keeps its own CM
Vsp srcp 0 dc 0 ac 0.5
Vsn srcn 0 dc 0 ac 0.5 180
Rsp srcp drvp 50
Rsn srcn drvn 50
Cbp drvp padp 1u
Cbn drvn padn 1u

* CODE AND CALIBRATION PINS
Rc0 c0 vdd 1k
Rc1 c1 vdd 1k
Rc2 c2 vdd 1k
Rcal cal_en 0 1k

* FRONT END
Xpadp padp vdd 0 rx_pad
Xpadn padn vdd 0 rx_pad
Xterm padp padn vdd 0 rx_term
Xctle padp padn outp outn c0 c1 c2 cal_en vbn vdd 0 ctle
Clp outp 0 60f
Cln outn 0 60f

.control
set num_threads=1
ac dec 50 0.5e6 1e9
* the source EMF is 1 V differential, so SDD11 = 2 Vd - 1
let sdd11 = db(2 * (v(padp) - v(padn)) - 1)
meas ac sdd11_band max sdd11 from=1e6 to=800e6
meas ac sdd11_800m find sdd11 at=800e6
let return_loss_db = sdd11_band
if sdd11_800m > sdd11_band
  let return_loss_db = sdd11_800m
end
echo "return_loss_db = $&return_loss_db"
.endc
.end
