* saclna noise figure at 2.44 GHz
.include ../cells/coil.spice
.include ../cells/saclna.spice
.include ../build/rgate.spice
.include reference.spice

* supply, enable, test mode, gain select, reference
Vdd vdd 0 {vdd}
Ven enx 0 {vdd}
Ren enx en 200
Vtm tmx 0 0
Rtm tmx tm 200
Vgs gsx 0 0
Rgs gsx gs 200
Vref vref 0 {vdd}
Xref iref vref 0 bench_reference sink=50u

* tester holding the test pin for the replica current
Vtest test 0 0.8

* 50 ohm source; its temperature is set to 290 K below
Vs src 0 dc 0 ac 1
Rs src rfin 50

Xlna vdd 0 rfin out en tm gs iref test saclna

* next stage at LO DC bias
Xquad out lo vcm 0 mixer_quad
Vlo lo 0 0.8
Vvcm vcm 0 0.3

.control
* set the source resistor to 290 K whatever the corner's temperature
* A dtemp written as an expression of temper makes the resistor behavioural and silent,
* so the offset is set here by alter instead.
op
let supply_v = v(vdd)
set supply = "$&supply_v"
let temp_c = @rs[temp]
let offset = 16.85 - temp_c
alter rs dtemp = $&offset

* transfer from the source voltage to the tank
ac lin 1 2.44e9 2.44e9
let transfer = mag(v(out))
set transfer_value = "$&transfer"

* spot noise; one summary point gives each device's share
noise v(out) vs lin 1 2.44e9 2.44e9 1
let n_total = onoise_spectrum^2
let n_source = onoise_rs^2
let source_k = n_source/(4*1.380649e-23*50*$transfer_value^2)
let nf = 10*log10(n_total/n_source)
echo "nf_db = $&nf"
echo "source_temp_k = $&source_k"

* noise figure the coil loss and the measured gate term cost
let n_lg = "onoise_r.xlna.xlg.r1"^2
let n_rg = "onoise_r.xlna.rg"^2
let nf_lg = nf - 10*log10((n_total - n_lg)/n_source)
let nf_rg = nf - 10*log10((n_total - n_rg)/n_source)
echo "nf_lg_db = $&nf_lg"
echo "nf_rg_db = $&nf_rg"

* every device's spot noise for the post, which finds the core's devices by their connections
set filetype=ascii
write noise_spectrum.txt all

* noise figure over 2.3 to 2.6 GHz, in a file of its own
noise v(out) vs lin 61 2.3e9 2.6e9 1

* back to the spectrum, since a sweep leaves its integrated noise as the current plot
setplot previous
let nf_band_db = 10*log10(onoise_spectrum^2/onoise_rs^2)
set wr_singlescale
set wr_vecnames
wrdata noise_band.dat nf_band_db

* low gain
alter vgs dc = $supply
noise v(out) vs lin 1 2.44e9 2.44e9 1
let nf_low = 10*log10(onoise_spectrum^2/onoise_rs^2)
echo "nf_low_db = $&nf_low"
.endc
.end
