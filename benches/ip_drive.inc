* IP drive of the osc, inner and reenable testbenches: supply, host reference, trim code, loads

Vdd vdd 0 {vdd}
Vsub sub! 0 0

* host reference: 10 uA from 10 MOhm, with 0.2 pF at the pin, the most the figures hold for
Iref 0 irefsrc 10u
Rref irefsrc 0 10meg
Viref irefsrc iref 0
Cref iref 0 0.2p

* trim code, 16 unless a run sets another
.param code=16
Vtrim0 trim0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
Vtrim1 trim1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vtrim2 trim2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vtrim3 trim3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vtrim4 trim4 0 {vdd*(floor(code/16) - 2*floor(code/32))}

* equal loads, 500 Ohm to the bench mid-rail and the estimated pin capacitance
Rl1 io1 mid 500
Cl1 io1 0 0.2p
Rl2 io2 mid 500
Cl2 io2 0 0.2p
Vmid mid 0 {vmid}
