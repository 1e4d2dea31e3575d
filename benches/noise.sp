* novagm input-referred noise at the trimmed code
.include ../spice/ladder.spice
.include ../spice/novagm.spice
.include fixture.spice


* enabled, one floating differential source so that .noise refers to it
ven en_src 0 {vdd}
iref0 0 iref dc 2u
vsn inn_src vcm dc 0
vin inp_src inn_src dc 0 ac 1

.control
.include findcode.ctl

* The search runs on the sign-off's KLU, and .noise, which does not run on KLU,
* on Sparse. The options follow the search's last reset, which would read the
* netlist's again. Sparse's default pivot threshold leaves ss_hot without a DC
* operating point.
option sparse
option pivrel=1e-2

* integrate from 100 Hz to 10 kHz times fscale, the totals plot is current afterwards
* the lower limit stays at 100 Hz in both ranges
let frequency = 1e4 * fscale
set stop_hz = "$&frequency"
noise v(outp,outn) vin dec 40 100 $stop_hz
let vn_uv = inoise_total * 1e6
let on_uv = onoise_total * 1e6
echo "vn_uv = $&vn_uv"
echo "output_noise_uv = $&on_uv"
.endc
