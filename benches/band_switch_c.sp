Band switch capacitance at 1.89 GHz in both states
* ----------------------------------------------------------------------------
* band_switch_c.sp    Added capacitance and Q of the band switch
* ----------------------------------------------------------------------------

* ---- supply and band pins ----------------------------------------------------

Vvdd     vdd      0        {vdd}
Vband_on band_on  0        {vdd}
Vband_off band_off 0       0

* ---- switch in both states ----------------------------------------------------

* g is driven at M1's gate bias and src is held at ground, where the source
* inductor sits in the LNA. Both nodes see the block alone.
Vg_on    g_on     0        dc 0.55 ac 1
Vg_off   g_off    0        dc 0.55 ac 1
Xon      g_on     0        band_on  0  band_switch
Xoff     g_off    0        band_off 0  band_switch

.control
set num_threads=1
ac lin 1 1.89e9 1.89e9

let y_on  = -i(vg_on)
let y_off = -i(vg_off)
let w     = 2*pi*1.89e9
let c_on  = imag(y_on)/w*1e15
let c_off = imag(y_off)/w*1e15
let q_on  = imag(y_on)/real(y_on)
echo "c_on_ff = $&c_on"
echo "c_off_ff = $&c_off"
echo "q_on = $&q_on"
.endc
.end
