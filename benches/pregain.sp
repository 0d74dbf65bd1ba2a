pregain AC bench: pre-gain pair ratios and output cutoffs
* I and Q in quadrature, as a single-sideband baseband tone drives them
VIP BBIP 0 dc {vdd/2} ac 0.5 0
VIN BBIN 0 dc {vdd/2} ac 0.5 180
VQP BBQP 0 dc {vdd/2} ac 0.5 90
VQN BBQN 0 dc {vdd/2} ac 0.5 270
xdut BBIP BBIN BBQP BBQN AIP25 AIP35 AIN25 AIN35 AQP25 AQP35 AQN25 AQN35 CMI CMQ 0 pregain

.control
ac dec 400 10k 100meg

* PAIR RATIOS AT 10 KHZ
let dev_ip = (mag(v(aip25)[0]) / mag(v(aip35)[0]) * 1.5 - 1) * 100
let dev_in = (mag(v(ain25)[0]) / mag(v(ain35)[0]) * 1.5 - 1) * 100
let dev_qp = (mag(v(aqp25)[0]) / mag(v(aqp35)[0]) * 1.5 - 1) * 100
let dev_qn = (mag(v(aqn25)[0]) / mag(v(aqn35)[0]) * 1.5 - 1) * 100
echo "pair_dev_ip_pct = $&dev_ip"
echo "pair_dev_in_pct = $&dev_in"
echo "pair_dev_qp_pct = $&dev_qp"
echo "pair_dev_qn_pct = $&dev_qn"

* CUTOFFS, 3.01 DB BELOW THE 10 KHZ GAIN
foreach node aip25 aip35 ain25 ain35 aqp25 aqp35 aqn25 aqn35
  let rel = db(mag(v($node)) / mag(v($node)[0]))
  meas ac fc_hz when rel = -3.0103
  let fc_mhz = fc_hz / 1e6
  echo "fc_{$node}_mhz = $&fc_mhz"
end
.endc
.end
