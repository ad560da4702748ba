* mixer quad's input as a one-port: the load that the sp bench puts on the macro's out

* the quad at its LO DC bias, as in the sp bench
Xquad in lo vcm 0 mixer_quad
Vlo lo 0 0.8
Vvcm vcm 0 0.3

* in touches only the quad's 2 pF coupling cap: Rdc holds it at the supply, where the tank holds it
* in the sp bench, and the post takes Rdc's conductance off again
Vbias bias 0 {vdd}
Rdc in bias 1meg

* port excitation: 1 A into in
I1 0 in dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
op
* the same points as the two-port's sweeps: 0.1 to 10 GHz in 50 MHz steps, 2.30 to 2.60 GHz in
* 10 MHz steps
ac lin 199 0.1e9 10e9
wrdata quad_wide.dat v(in)
ac lin 31 2.30e9 2.60e9
wrdata quad_band.dat v(in)
* the impedance at 2.44 GHz (point 14), the bias resistor still across it
let z_centre = v(in)[14]
let r_centre = real(z_centre)
let x_centre = imag(z_centre)
echo "quad_r_ohm = $&r_centre"
echo "quad_x_ohm = $&x_centre"
let rdc_ohm = real(v(in))*0 + @rdc[resistance]
wrdata quad_rdc.dat rdc_ohm
.endc
.end
