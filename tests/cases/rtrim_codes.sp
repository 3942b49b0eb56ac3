* rtrim over all trim codes, tap drops and the xp capacitance at code 16
.include corner.inc
.include dut.inc

X1 xp n trim0 trim1 trim2 trim3 trim4 vdd 0 rtrim
Vxp xp 0 dc 0.5 ac 1
Vn n 0 dc 0.3
Vdd vdd 0 dc {vsup}
Vsub sub! 0 dc 0
Vt0 trim0 0 dc 0
Vt1 trim1 0 dc 0
Vt2 trim2 0 dc 0
Vt3 trim3 0 dc 0
Vt4 trim4 0 dc 0

* plain kit resistor for the corner scaling
XREF ra rb sub! rppd w=1u l=10u m=1 b=0
Vra ra 0 dc 0.5
Vrb rb 0 dc 0.3

.control
set num_threads=1
set noaskquit

op
let rref = 0.2 / (-i(vra))
echo "ref $&rref"
destroy all

* a failed op leaves no plot behind, so its code line goes missing instead of repeating the last one
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let c = $code
  let t0 = vsup * (c - 2 * floor(c / 2))
  let t1 = vsup * (floor(c / 2) - 2 * floor(c / 4))
  let t2 = vsup * (floor(c / 4) - 2 * floor(c / 8))
  let t3 = vsup * (floor(c / 8) - 2 * floor(c / 16))
  let t4 = vsup * floor(c / 16)
  alter vt0 dc = $&t0
  alter vt1 dc = $&t1
  alter vt2 dc = $&t2
  alter vt3 dc = $&t3
  alter vt4 dc = $&t4
  op
  let itot = -i(vxp)
  let dv0 = v(x1.tap0) - v(n)
  let dv1 = v(x1.tap1) - v(x1.tap0)
  let dv2 = v(x1.tap2) - v(x1.tap1)
  let dv3 = v(x1.tap3) - v(x1.tap2)
  let dv4 = v(x1.tap4) - v(x1.tap3)
  echo "code $code i $&itot dv $&dv0 $&dv1 $&dv2 $&dv3 $&dv4"
  destroy all
end

* code 16, n held by its source
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = $&vsup
ac lin 1 20meg 20meg
let cxp = imag(-i(vxp)) / (2 * pi * 20e6)
let gxp = real(-i(vxp))
echo "cap $&cxp g $&gxp"
quit
.endc
.end
