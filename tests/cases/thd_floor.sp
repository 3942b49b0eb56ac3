* THD floor of the osc testbench time step: ideal quadrature currents into 500 ohm
* The sources start 0.1 us after en rises, so settle_us reads about 0.1 us.
I1 0 out1 sin(0 100u 20meg 0.2u 0 0)
R1 out1 0 500
I2 0 out2 sin(0 100u 20meg 0.2u 0 -90)
R2 out2 0 500
Ven en 0 pulse(0 1.2 0.1u 1n 1n 10u 20u)
Vxp xp 0 0.3

.options method=gear reltol=1e-4 interp

.control
set num_threads=1
tran 0.2n 4u 0 0.2n
let io1 = v(out1)/500
let io2 = v(out2)/500
let en = v(en)
let idd = 1e-3 + 0*time
let xp = v(xp)
let itail = 20u + 0*time
set wr_singlescale
set wr_vecnames
wrdata osc.txt en io1 io2 idd xp itail
.endc
.end
