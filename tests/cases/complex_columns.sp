* wrdata layout of complex and real AC vectors: 1 kohm in series with 1 nF
V1 in 0 dc 0 ac 1
R1 in out 1k
C1 out 0 1n

.control
set num_threads=1
ac dec 10 10k 100meg
let z = v(in)/(-i(V1))
let zmag = mag(z)
set wr_singlescale
set wr_vecnames
wrdata complex.txt z zmag
.endc
.end
