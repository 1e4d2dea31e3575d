* novagm input noise by device
.include ../spice/ladder.spice
.include ../spice/novagm.spice
.include fixture.spice

* ngspice's .noise does not run on KLU, which the sign-off's options choose;
* Sparse's default pivot threshold leaves ss_hot without a DC operating point
.option sparse pivrel=1e-2

* enabled, one floating differential source so that .noise refers to it
ven en_src 0 {vdd}
iref0 0 iref dc 2u
vsn inn_src vcm dc 0
vin inp_src inn_src dc 0 ac 1

.control
.include findcode.ctl

* summary per generator, each an rms figure over 100 Hz to 10 kHz; the totals plot is current afterwards
noise v(outp,outn) vin dec 20 100 10k 1
print all > noise_breakdown.txt

* codes 0 and 31 for the booster's noise gain
alterparam code = 0
reset
noise v(outp,outn) vin dec 20 100 10k
let vn_code0_uv = inoise_total * 1e6
echo "vn_code0_uv = $&vn_code0_uv"
alterparam code = 31
reset
noise v(outp,outn) vin dec 20 100 10k
let vn_code31_uv = inoise_total * 1e6
echo "vn_code31_uv = $&vn_code31_uv"
.endc
