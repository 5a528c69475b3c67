DC block capacitance at 2.44 GHz and gate bias resistance
* ----------------------------------------------------------------------------
* input_bias_rc.sp    Cdc, the pad's shunt capacitance and Rbias
* ----------------------------------------------------------------------------

* ---- supply -------------------------------------------------------------------

Vvdd     vdd      0        {vdd}

* ---- block ------------------------------------------------------------------

* The pad is driven and the gate held, so the gate's current is Cdc's alone
* and the rest of the pad's current is its shunt to the substrate. Rbias
* carries 0.1 V at DC between vbias and the gate.
Vpad     pad      0        dc 0 ac 1
Vgate    g        0        0.45
Vbias    vbias    0        0.55
Xblock   pad      g        vbias    0  input_bias

.control
set num_threads=1
op
let rbias = 0.1/i(vgate)/1000
echo "rbias_kohm = $&rbias"

ac lin 1 2.44e9 2.44e9
let w     = 2*pi*2.44e9
let y_dc  = i(vgate)
let y_pad = -i(vpad)
let cdc   = imag(y_dc)/w*1e12
let shunt = imag(y_pad - y_dc)/w*1e15
echo "cdc_pf = $&cdc"
echo "pad_shunt_ff = $&shunt"
.endc
.end
