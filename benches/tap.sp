* atr_tap_1 stated bench: current between the rails with the wells biased
* ---------------------------------------------------------------------------
* tap.sp -- rail current of the tap cell
* ---------------------------------------------------------------------------
Vpwr vpwr 0 {vdd}
Vgnd vgnd 0 0
Vpb  vpb  0 {vdd}
Vnb  vnb  0 0
X1 vpwr vgnd vpb vnb atr_tap_1

.control
op
let rail = abs(i(Vpwr)) * 1e9
echo "rail_current_na = $&rail"
.endc
.end
