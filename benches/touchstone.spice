* saclna's own two-port, rfin to out with nothing on out: S-parameters and noise figures at eight sources
.include ../cells/coil.spice
.include ../cells/saclna.spice
.include ../build/rgate.spice
.include reference.spice

* supply, enable, test mode, gain select, reference, as in the sp bench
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

* source at rfin: Vs behind Rs and Ls in series, Cp across rfin. Rs sits at 290 K (set below), Ls
* and Cp are lossless, so Rs makes all of the source's noise. The values are those of network 0
* (50 ohm at 2.44 GHz); the AC runs take that network off port 1 again, from these element values.
Vs vs 0 dc 0 ac 0
Rs vs sa 48.08
Ls sa rfin 0.6272n
Cp rfin 0 0.2609p

* port excitations: 1 A into rfin, then 1 A into out
I1 0 rfin dc 0 ac 1
I2 0 out dc 0 ac 0

* the macro alone: the user's mixer takes the place of the quad that the sp bench puts on out
Xlna vdd 0 rfin out en tm gs iref test saclna

.control
set wr_singlescale
set wr_vecnames

* the source networks for the noise figures: Rs, Ls and Cp make 50 (1 + G)/(1 - G) ohm at 2.44 GHz
* for G = 0, then 0.3 at 45, 165 and 285 degrees, then 0.6 at 0, 90, 180 and 270 degrees, around
* the optimum source of either mode. Cp's susceptance at 2.44 GHz is the target's where that is
* positive, plus 4 mS, so that Rs and Ls in series make the rest with a positive Ls. The post reads
* the element values back and takes the source impedance at each frequency from them.
compose rs_list values 48.08 50.78 25.97 63.65 121.95 16.89 12.47 90.00
compose ls_list values 0.6272n 2.6466n 0.4791n 1.1364n 6.3637n 2.5342n 0.0407n 2.4948n
compose cp_list values 0.2609p 0.2609p 0.2609p 0.8680p 0.2609p 0.2609p 0.2609p 1.4120p

op
let supply_v = v(vdd)
set supply = "$&supply_v"
let i_vdd = -i(vdd)*1e3
echo "i_vdd_ma = $&i_vdd"

* the source resistor at 290 K whatever the corner's temperature (as in the noise bench: a dtemp
* written as an expression of temper would make the resistor behavioural and silent)
let temp_c = @rs[temp]
let offset = 16.85 - temp_c
alter rs dtemp = $&offset

* port 1's shunt during the AC runs: network 0's element values, one row a point
ac lin 3 2.40e9 2.48e9
let rs_ohm = real(v(rfin))*0 + @rs[resistance]
let ls_h = real(v(rfin))*0 + @ls[inductance]
let cp_f = real(v(rfin))*0 + @cp[capacitance]
wrdata ts_port1_shunt.dat rs_ohm ls_h cp_f

* both modes: gs low (high gain), then gs high (low gain)
foreach mode high low
  * S-parameters: excitation at port 1, then at port 2, over 0.1 to 10 GHz in 50 MHz steps and
  * over 2.30 to 2.60 GHz in 10 MHz steps, which hold 2.40, 2.44 and 2.48 GHz; the post merges them
  alter vs acmag=0
  alter i1 acmag=1
  alter i2 acmag=0
  ac lin 199 0.1e9 10e9
  wrdata ts_{$mode}_wide_port1.dat v(rfin) v(out)
  ac lin 31 2.30e9 2.60e9
  wrdata ts_{$mode}_band_port1.dat v(rfin) v(out)
  alter i1 acmag=0
  alter i2 acmag=1
  ac lin 199 0.1e9 10e9
  wrdata ts_{$mode}_wide_port2.dat v(rfin) v(out)
  ac lin 31 2.30e9 2.60e9
  wrdata ts_{$mode}_band_port2.dat v(rfin) v(out)

  * noise figure at each source network over 2.40 to 2.48 GHz, with out open: the two-port's
  * noise parameters do not depend on a noiseless load. The factor is the whole output noise over
  * Rs's share; the source temperature is read back from the input-referred noise.
  alter i2 acmag=0
  alter vs acmag=1
  set wr_vecnames
  unset appendwrite
  foreach k 0 1 2 3 4 5 6 7
    alter rs resistance = rs_list[$k]
    alter ls inductance = ls_list[$k]
    alter cp capacitance = cp_list[$k]
    noise v(out) vs lin 5 2.40e9 2.48e9 1
    setplot previous
    let factor = (onoise_spectrum/onoise_rs)^2
    let network = factor*0 + $k
    let rs_ohm = factor*0 + @rs[resistance]
    let ls_h = factor*0 + @ls[inductance]
    let cp_f = factor*0 + @cp[capacitance]
    let source_k = (onoise_rs/onoise_spectrum)^2*inoise_spectrum^2/(4*1.380649e-23*@rs[resistance])
    wrdata ts_{$mode}_noise.dat network factor rs_ohm ls_h cp_f source_k
    set appendwrite
    unset wr_vecnames
  end
  unset appendwrite
  set wr_vecnames

  * back to network 0 for the next mode's AC runs, and gs high for the low-gain pass
  alter rs resistance = rs_list[0]
  alter ls inductance = ls_list[0]
  alter cp capacitance = cp_list[0]
  alter vgs dc = $supply
end
.endc
.end
