POTQ design review
==================

The plan was reviewed before any circuit existed, mostly by reading and hand calculation, with a few
small ngspice benches at tt on single stages and on an ideal model of the loop. Rows R1 to R14 are that
review, and rows S1 to S3 come from a second reading once the first cut had been sized. Rows F1 to F9
come from reading the first cut's netlists and its clean-clone sign-off runs at tt and cold. The changed
architecture that answers them (the peak and valley detector of the agc and the folded-cascode input
stage of the CDU) was read once more before it was built, by a reader who saw only the specification
and the plan of the change, and rows V1 to V5 are what that reading found. The bias-line filter (bfilt),
added when the IP moved to the extracted core, was read the same way after its first scratch runs and
before it was committed, and rows B1 to B5 are that reading. The reader ran two small decks of its own
(the filter's devices over the corners, and a 10 mV supply step on a filtered pref line).

Each row names the testbench row or test that covers it, or says that none does yet. Figures come from
the last full run, ``signoff run signoff/potq.toml`` in the clean-clone CI run, at all four corners with
8 fixed-seed mismatch samples per corner (the README's results table). The core is extracted from its
layout there, except in the inner testbench, which gives sat_margin and tail_ripple on the core's
schematic. A row that is not met names its key
in signoff/pending (for example potq:spec:thd).

.. list-table::
   :header-rows: 1
   :widths: 4 18 30 10 22 16

   * - id
     - finding
     - failing case
     - severity
     - fix as built
     - covered by
   * - R1
     - An io2 taken from the inverted OTA current leads io1 instead of lagging it.
     - With io2 copied from the x- current, Io2/Io1 = -gm/(s C2), so io2 sits near +90 degrees
       instead of -90. A phase figure built as abs(dphi) - 90 reads the swapped output as perfect
       quadrature.
     - wrong measurement
     - io2 comes from the vref-side drain of a second pair, four times the xp pair, so it carries
       four times the xp current in phase with it. Both outputs count positive out of the pin. The
       phase error is wrap(phi1 - phi2 - 90) in (-180, 180], so a leading io2 reads near 180.
     - phase row. test_leading_io2_reads_180, test_leading_io2_post_prints_only_oscillates,
       test_phase_sign, test_wrap_range
   * - R2
     - The OTA tail has no headroom when z sits at mid-supply.
     - At cold the NMOS threshold is about 0.41 V. Gates at 0.54 V leave the pair's sources near
       0.03 V, the tail drops into triode and the agc can no longer steer gm.
     - breaks function at cold
     - z's DC level is set by the OTA input stack instead of vdd/2. vref is one pair finger over
       20 kOhm, which gives the tails 0.2 V, and z settles near vref (0.74 V at cold). The pair is
       NMOS in weak inversion (W 64 um, L 0.13 um), because a PMOS pair left z no window at cold
       (POTQ design notes, PMOS input pair). Met: the IP oscillates at every corner and in every
       sample.
     - function row at every corner, and the osc testbench's sat_margin_mv, which includes the
       tails (MTXA, MTIA).
   * - R3
     - xp swings into the triode region of its output device.
     - With xp at the n input's level (about 0.3 V) and a swing near 180 mV, the xp device is in
       triode for about a third of each cycle. THD comes out at 4 to 10% and the xp current drifts
       8% from its io2 copy.
     - breaks thd and ratio
     - About 67 uA of DC through R (MPXS) lifts xp, and a 70 uA sink at the n input (MSX) takes it
       back. MPXS is a PMOS mirror of four nref units (MNXD, MPXD) whose master sits at MPXS's own Vds
       (MPDC). The signal path's worst device keeps 11.1 mV over Vdsat at fast, but MNZ1 sits 6.0 mV
       into triode at tt and MPXC 79.3 mV at slow. Not met
       (potq:spec:sat_margin).
     - sat_margin row at every corner (osc prints the worst device by name), thd and ratio rows.
       test_idd_and_xp
   * - R4
     - A mirror in the OTA output path cannot be both matched and fast.
     - A device matched to 0.8% at 40 uA needs 17 to 48 um^2, which puts the mirror pole at 30 to
       120 MHz. io2 then lags by 5 to 40 degrees at 24 MHz, and the extra loop lag pulls slow down
       to about 14 MHz.
     - breaks phase and freq
     - xp is taken from the vref-side drain of the pair through the NMOS cascode MCX, and io2 from
       the vref-side drain of the x4 pair through MCI. No mirror sits in either signal path. The
       z-side drains feed a small charge back into the tail gates (CNX, and MNI, an NMOS overlap
       capacitance of 52 fF), and the io2 tails sit on their own gate node behind 10 kOhm (RTI), so
       MNI takes the lag of io2's own path off io2 without touching the loop's tails (POTQ design
       notes, Tail coupling into vtail, and Phase error over the corners). Met: phase reads -0.04 deg
       at tt, -0.48 at slow and +0.40 at fast nominal, and -0.86 to +1.89 deg over the 32 sample runs.
     - phase row with mismatch at every corner. cdu prints lag_io1_deg and lag_io2_deg, the z to
       io1 and z to io2 lags at 20 MHz. test_io2_lag, test_cdu_post
   * - R5
     - The ratio budget leaves out the xp node and the CDU current gains.
     - Io2/Io1 = sqrt((1 + R/Rx)(1 + Cx/C1)) / sqrt(alpha_p alpha_n). Rx of 21 kOhm alone gives
       1.113, Cx of 0.1 pF gives 1.031 and alpha of 0.915 gives 1.093. Every term raises the ratio.
     - breaks ratio
     - Cx is kept under 30 fF and Rx above 500 kOhm (cascoded PMOS sources and an NMOS cascode at
       xp). The CDU inputs are regulated cascodes under 100 ohm at every corner, and the mirrors are
       low-voltage cascodes with master and copy at equal Vds. RIS is about 18% over RXS/4, which takes
       enough off io2 to centre the sum over the corners. Nominal ratio 0.983 (fast) to 1.022
       (slow), and 0.9505 to 1.036 over the 32 sample runs. Met.
     - ratio row with mismatch at every corner, rin_p and rin_n rows. test_xp_capacitance bounds
       rtrim's share of Cx at 15 fF.
   * - R6
     - A z copy does not sit at its master's drain voltage.
     - z is cascoded, so its mirror devices sit at the cascode sources while a plain copy sits at
       vmid. io1 came out 14 to 22% above its nominal copy of Iz.
     - breaks ratio and amp
     - Every z copy (the four io1 copies and the two half-size agc replicas) has an output cascode
       on vcp and vcn, biased like z's. The mirror itself stays simple.
     - ratio and amp rows. amp reads 94.7 uA (slow) to 102.5 uA (fast). Met.
   * - R7
     - Trim code 0 lies outside the agc range.
     - At code 0, R is 0.744 of nominal and gm_crit rises by 34%. A preset 30% above the code-16
       value leaves gm R at 0.97 k, and the oscillator never starts.
     - breaks function at a trim end
     - The agc preset follows the trim code. A 10 uA line into 12 fixed units plus the code's
       binary-weighted units sets the preset current as 1/(12 + code) (MNK0 to MNK4), because the
       regulated tail doubles from code 16 to code 0. Code 31 starts and settles at slow, cold and
       fast. Code 0 does not: the OTA's gm runs into its ceiling before the critical gm of code 0,
       so it never starts at slow and still moves at the end of the record at cold and fast (POTQ
       design notes, Trim code and the preset). Listed in signoff/pending (trim_code0).
     - make trim (codes 0 and 31 at slow, cold and fast), run outside CI and recorded in the long
       runs record. test_monotonic and test_resistance_tt cover rtrim's codes.
   * - R8
     - A power-up with en already high skips the start state.
     - If the preset and the z hold act only while en is low, a supply ramp with en tied high starts
       the agc at the bottom of its range. It takes about 1.4 us to reach gm_crit and the growth
       starts from simulator residue. A testbench that raises en never sees this.
     - breaks function and settle at power-up
     - hold is the NAND of en and ready, with ready delayed by 200 kOhm and 1.5 pF (about 300 ns)
       inside the agc. While hold is high the integrator and vctl are preset to vpre through
       transmission gates, the hold capacitors are clamped to the threshold followers, and MHZ holds
       z 0.2 V under vref. The release kicks z by that step, so the oscillation starts near its final
       amplitude. settle reads 0.59 us at tt and 1.27 us at slow.
     - agc testbench (supply ramp with en tied high, then an iref step), agc_stable row at every
       corner, settle row. bias_start is met. agc_stable reads 0.01% at tt, 1.72% at slow, 0.19% at cold and
       0.001% at fast, met.
   * - R9
     - The agc cannot settle within 2 us from a preset 30% high.
     - The envelope gain is w0/2, about 6e7 per second, so a 1 MHz crossover means Kp of about 0.1.
       Envelope models gave overshoot of 1.7 to 3.4 times, which cuts off the inputs, and settling
       in 2.3 to 5.6 us. The osc measurement window was still moving.
     - breaks settle, wrong figures
     - A linear peak and valley detector replaced the comparator and charge pump (F1). The two
       difference pairs set the loop gain, with tails that rise with temperature so the gain holds
       from slow to fast, and a PI filter of 100 kOhm and 1.6 pF (zero at 1 MHz) drives the tail.
       The summing mirrors are small, so their poles sit near 10 MHz, and the preset follows
       temperature. The fast attack trips at 1.4 times the regulated replica peak and sinks 2.5 uA.
       The measurement refuses a window in which the envelope moves more than 1%. settle is met,
       and every sample run settles in its window (within 1.88 us, cold sample 5, while the row
       judges the nominal run). The agc testbench at slow gives its figure since the bias-line filter and
       the 6 us record (POTQ design notes, Bias-line filter).
     - settle row at every corner. test_moving_envelope_refused,
       test_growing_record_refused_by_post, test_settle_takes_the_last_excursion
   * - R10
     - The amplitude loop cannot reach gm_crit.
     - gm_crit = k (1/R + 1/Rx)/alpha. With Rx of 21 kOhm the loop gain peaks at 0.80, and above a
       tail of 120 to 160 uA the gm falls as the tail rises, which reverses the agc's sign.
     - breaks function at tt
     - Rx is kept high by the cascodes at xp. k = 1.5 (C1 1.37 pF, C2 2.05 pF, R 5 kOhm) puts
       gm_crit near 0.3 mS. The xp pair is degenerated by 0.96 kOhm and each side has four tail
       units, so the pair regulates at a modulation near 0.5, inside the range where gm still rises
       with the tail (POTQ design notes, Gm ceiling at Rs = 2 kOhm). Met at the four corners.
       Not met beyond them: at 125 C and 1.08 V with low rppd, and at trim code 0 at slow, the
       tails and MPXC lose their headroom before gm reaches gm_crit, and the IP does not start
       (crossings_hot, trim_code0).
     - function_tt and function rows, met at every corner and in every sample. make crossings and
       make trim, recorded in the long runs record.
   * - R11
     - The p input's regulated cascode loses phase margin.
     - C1 is a short at GHz, so the p node also carries xp's capacitance. Cp of 115 to 155 fF, against
       133 fF for 45 degrees at 1.2 GHz, gives 40 to 48 degrees at slow.
     - margin loss on pm_p
     - Cx under 30 fF. The p amplifier's input pair is narrower than the n one (MAP1 5.5 um against
       MAN1 8 um), and 5 pF on each amplifier's tail node lets the pair work with its full gm above
       20 MHz. The cdu testbench breaks each loop at the cascode gate with the real xp network
       attached. pm_p reads 53.9 deg and pm_n 52.4 deg at the worst corner on the extracted core. Met.
     - pm_p and pm_n rows, met at every corner. test_phase_margin_two_poles,
       test_phase_margin_first_crossing
   * - R12
     - Trim switches at the xp end of R load xp.
     - Switches at xp add about 0.4 pF there, which gives 17.8 MHz and a ratio of 1.118, and their Ron
       moves by 4 times over xp's swing.
     - breaks ratio, adds THD
     - rtrim's switched segments sit at the n end, which stays at DC.
     - freq and ratio rows. test_xp_capacitance (under 15 fF at code 16, tt and cold),
       test_switch_on_resistance_cold. make trim runs codes 0 and 31.
   * - R13
     - The agc senses io2's replica while the amp row judges io1.
     - io1 = io2/ratio, so every ratio error lands in the amplitude. The replica's DC at 0.6 V,
       left uncorrected, also gives about -6 uA of detector offset on 25 uA.
     - margin loss on amp
     - The agc senses a half-size replica of z (rep1), cascoded like z, into 16 kOhm around a
       reference that follows rep1's own DC through 200 kOhm and 0.5 pF, so the replica's DC offset
       drops out of the peak and valley difference. The replicas are sized from the kit's mismatch
       figures (1.5 um^2 PMOS, 2.0 %; 1.5 um^2 NMOS, 3.0 %). Over the samples io1 spreads from 89.9 uA
       (cold, sample 1) to 121.7 uA (fast, sample 8). Not met at fast and cold
       (potq:spec:amp_samples).
     - amp row at every corner (nominal), and the own amp_samples row on every sample.
   * - R14
     - The testbench definitions could not fail, or had no known floor.
     - Overshoot relative to the final amplitude can never reach 25% on a 10% step, so agc_stable
       could not fail. Settling must count from the en edge, and a THD figure needs a bounded time
       step and a known floor.
     - wrong measurement
     - Overshoot is taken relative to the step and settle from the en edge. The agc testbench prints
       overshoot_pct and agc_step_pct. A clean sine through the same deck settings and code must
       read below 0.03% THD.
     - test_overshoot_relative_to_step, test_small_step_undecided, test_settle_from_en_edge,
       test_settle_needs_en_edge, test_ngspice_thd_floor, test_case_deck_lines,
       test_bench_matches_thd_case (the osc testbench against the THD floor case)
   * - S1
     - The p current reaches z through two mirrors and the n current through one.
     - With a lag of phi radians per mirror at w0, the extra mirror raises Io2/Io1 by about phi/2,
       and the two lags together pull the frequency down by about 1.5 phi.
     - margin loss on ratio and freq
     - The n master drives seven copies and lags more than the p path, the opposite of this case's
       assumption (POTQ design notes, Mirror lag). C1 and C2 were scaled to bring the frequency
       back, and the ratio is centred by RIS (R5). Frequency reads 16.39 MHz (slow) to 24.13 MHz
       (fast), met. Ratio over the samples: see R5.
     - ratio and freq rows. The path lags are scratch figures only.
   * - S2
     - The plan's OTA pair runs at a modulation that costs THD.
     - At k = 4 and N = 2 each pair device needs 1.6 mS at 83 uA, and the pair reaches 2 to 3% third
       harmonic.
     - breaks thd
     - k = 1.5 and N = 4 bring gm to about 0.3 mS. THD reads 2.31% at tt, 1.32% at slow, 2.57%
       at cold and 2.70% at fast. h2 comes mostly from the gate charge of the CDU mirror copies on
       the diode nodes, h3 from the pair at a modulation near 0.5 (POTQ design notes, Where the THD
       comes from). Not met (potq:spec:thd).
     - thd row at every corner, thd_stretch at tt (a stretch row, printed and gating nothing)
   * - S3
     - The constant-gm currents fall at cold.
     - At cold the constant-gm currents drop by about 40% while iref holds the signal current, so a
       block biased from that line runs short of current for its signal.
     - breaks function at cold
     - Every signal-path bias comes from iref through nref and pref, and so do the agc's tail drive
       and preset. ngm serves only the bias cell's start-up and ready. Met: the IP oscillates at
       cold in every sample.
     - function and amp rows at cold
   * - F1
     - The agc modulates the OTA at f0.
     - THD 9.4% at tt is mostly second harmonic. One charge packet per cycle steps vctl by about
       100 mV and the tail by several percent, so gm is amplitude-modulated at f0. agc_stable reads
       151% at tt and 199% at fast.
     - breaks thd and agc_stable
     - A linear peak follower (MNPK) and valley follower (MPVL) on rep1, each with 1 pF and a 1 uA
       bleed, against threshold followers of the same devices (MNPR, MPVR). The peak and the valley
       are recharged in opposite half-cycles, so the summed ripple sits at 2 f0. The tail drive
       follows vctl alone. tail_ripple_pct reads 0.26% (fast) to 0.80% (cold) against 0.1% (POTQ design
       notes, Amplitude loop dynamics and Bias-line filter). agc_stable reads at most 1.92% (slow)
       since the bias-line filter, met. Not met (potq:spec:tail_ripple, potq:spec:thd).
     - osc prints tail_ripple_pct (own row), thd row, agc_stable row.
   * - F2
     - The input stack does not fit 1.08 V at -40 C.
     - At cold MCN and MCP sit 108 and 84 mV under Vdsat, the PMOS masters and copies 66 to 93 mV
       under, and MPXC 127 mV under, each for about half of every cycle.
     - breaks thd and ratio at cold
     - p and n sit near 0.25 V under PMOS-input folded-cascode amplifiers, the input devices run in
       weak inversion (MCP, MCN 16 um at L 0.13 um), and the masters are L 0.25 um. Each stack's cold
       sum is written beside it in the cell. sat_margin reads +11.1 mV at fast, -6.0 mV at tt, -22.2 mV at
       cold and -79.3 mV at slow (MPXC). Not met (potq:spec:sat_margin).
     - own sat_margin row at every corner.
   * - F3
     - The regulated cascodes are too slow.
     - rin_p and rin_n read 279 and 310 ohm at tt and 440 and 504 ohm at slow, with the regulating
       amplifiers on 5 uA.
     - breaks rin_p and rin_n
     - Folded-cascode amplifiers on 60 uA tails, split 40/20 towards the input device, with the
       inputs at 42 uA. rin_p reads 53 to 90 ohm and rin_n 53 to 89 ohm over the corners on the extracted
       core, pm_p at least 53.9 deg and pm_n at least 52.4 deg, with a series RC on each input that
       damps the cascode loop on the drawn core. Met. At the crossing corner ss, 125 C with low
       rppd rin_p first read 101.9 ohm, and a longer RBK now gives MFP room there (POTQ design
       notes, Input resistance at the crossing corners).
     - rin_p, rin_n, pm_p and pm_n rows at every corner.
   * - F4
     - z is not a pure capacitor, and io2 lags.
     - Rz is about 200 kOhm at tt and 100 to 130 kOhm at cold, which alone is 1.1 deg of phase at
       tt and 2.2 deg at cold. z to io2 lags 5.1 deg at 26 MHz against 0.7 deg in the budget.
     - breaks phase
     - The z mirrors are longer (NMOS L 0.5 um, PMOS L 0.25 um) and cascoded, and the io2 lag is
       cancelled by the tail neutralization on its own node (R4). Rz reads 295 to 488 kOhm and lag_io1
       1.20 to 1.24 deg over the corners. lag_io2 reads 0.70 (cold) to 2.21 deg (fast), so the two
       lags differ by up to 1.01 deg, not within 0.5 deg, but the phase row is met over every
       sample.
     - cdu prints rz_kohm, lag_io1_deg and lag_io2_deg; phase row.
   * - F5
     - Matching.
     - Over the 8 tt samples the ratio spread from 0.971 to 1.079, phase from 0.31 to 4.65 deg and
       io1 from 97 to 139 uA, and sample 8 did not oscillate at slow or cold. The mirrors were
       L 0.13 um with 0.26 to 1 um^2 of gate.
     - breaks phase, ratio and amp
     - Every signal-path mirror, z copy, pair and replica is sized from the kit's mismatch
       parameters, with its area and sigma beside it in the cell (3 um^2 PMOS masters, 1.4 %; 3 um^2
       NMOS flip, 2.1 %). Over the 32 sample runs the ratio reads 0.9505 to 1.036 and the phase -0.86
       to +1.89 deg, and every sample oscillates and settles in its window. Phase and ratio are
       met.
     - phase and ratio rows with 8 samples at every corner. make mc (100 samples at tt), run
       outside CI and recorded in the long runs record.
   * - F6
     - Current.
     - 1.277 mA at tt, of which the OTA takes 872 uA. The io2 pair's tails take 613 uA, and its
       z-side drains draw 278 uA from vdd that reach no output.
     - margin loss on idd
     - The OTA's share came down to 713 uA and the CDU's regulating amplifiers took the current
       that F3 needs. A scratch run at tt with a supply source per block, averaged over the last us,
       reads 351 uA for the CDU, 200 uA for zcopy, 713 uA for the OTA, 50 uA for the agc and 41 uA
       for the bias. idd reads 1.360 mA at tt nominal. Met.
     - idd row at tt; osc prints idd_ma for every sample.
   * - F7
     - DC at the outputs.
     - io2 carries -31 uA of DC into its load at tt, io1 +1.6 uA.
     - margin loss on the load
     - MPXS's master sits at MPXS's Vds (MPDC) and at four nref units, and MPIT is 3% over four
       MPXT, which centres io2 over the corners. io2_dc reads -3.4 uA at tt and -4.1 uA at fast.
       Met at nominal. Over the samples io2_dc spreads from -21.8 to +18.1 uA, which no row judges.
     - own io1_dc and io2_dc rows at every corner (nominal). test_output_dc
   * - F8
     - Floating bias lines with en low.
     - The osc testbench's operating point converges only through ngspice's transient fallback.
     - note on every run
     - Every bias line of every block is pulled to a rail while en is low (MOV, MOX, MOG, MOO, MOT,
       MOS in the OTA, MXP, MXN, MXK, MXA, MXB in the CDU, the MNX and MPX switches in the agc, including
       its pair-tail reference). The operating point converges by gmin stepping in every run, nominal
       and sample, and signoff prints no fallback note.
     - osc prints idd_off_ua, the supply current before en rises.
   * - F9
     - Trim.
     - The OTA tail follows neither the trim code nor rppd, and codes 0 and 31 had never been run.
     - breaks function at a trim end
     - See R7: the preset follows the code as 1/(12 + code), and vpre comes from a replica of the
       tail drive (MNVP over RVP and the triode MNVT), so the preset follows rppd and temperature as
       well. Code 0 is not met (trim_code0).
     - make trim, run outside CI and recorded in the long runs record.
   * - V1
     - A PMOS-pair amplifier with a plain load cannot hold the input cascode gate at cold.
     - With a PMOS input pair and a plain NMOS load the amplifier output reaches only 0.625 V at
       cold, while MCP and MCN need their gates at 0.74 to 0.76 V.
     - breaks rin at cold
     - The amplifiers are folded cascodes (MFP, MKP, MLP and MFN, MKN, MLN), so the output swings
       up to about 0.82 V at cold and leaves the PMOS load 0.26 V.
     - rin_p and rin_n rows at cold, met.
   * - V2
     - An NMOS pair on the peak side of the detector has no headroom.
     - The peak hold sits one Vgs under rep1's crest, and an NMOS pair on it leaves its tail in
       triode at cold.
     - breaks agc at cold
     - The peak side compares through a PMOS pair (MPQ1, MPQ2) and the valley side through an NMOS
       pair (MNQ1, MNQ2), summed crosswise into vctl.
     - agc_stable row at cold (0.16% overshoot, met) and function at cold.
   * - V3
     - The hold followers' Vgs offsets the crest by 45 to 60 mV.
     - A crest offset of that size, left uncorrected, moves the regulated io1 to 124 uA at slow.
     - breaks amp
     - The threshold levels pass through followers that match the peak and valley followers
       (MNPR as MNPK, MPVR as MPVL), so the Vgs cancels. Their bleeds are four and three times the
       holds', so they drop about as much as a hold's follower does while it recharges (row E2).
     - amp row at every corner (94.7 to 102.5 uA) and amp_samples.
   * - V4
     - Hold capacitors that start from a rail recover too slowly.
     - A hold capacitor released from vss or vdd recovers at about 0.1 V/us through its 1 uA bleed,
       which takes longer than the 2 us settle.
     - breaks settle
     - During hold the peak and valley capacitors are clamped to the threshold followers (MNCP,
       MNCV, MPCV), so they start at the regulated level.
     - settle row at every corner, met.
   * - V5
     - The input device's gm is too low for the regulated cascode.
     - At 30 uA MCP's gm reads 0.61 to 0.79 mS, which leaves rin over 100 ohm at slow with any
       amplifier gain the headroom allows.
     - breaks rin at slow
     - The inputs run at 42 uA (MSP, MSN) in weak inversion, and the amplifier tails are split 40/20
       towards the input side.
     - rin_p and rin_n rows at slow, met (90.0 and 88.9 ohm).
   * - B1
     - The agc overshoot figure reads a slow approach as overshoot.
     - The final amplitude is the mean of the last microsecond and the peak is the largest crest
       after the step, so an envelope still rising at the end reads as overshoot. A first-order
       approach with a 0.7 us time constant and no overshoot reads 1.7% on the 6 us record and 7.0%
       on the 5 us one. A downward step would hide real overshoot the same way.
     - wrong measurement
     - Not changed. The testbench steps iref up, so the figure can only read high, and the post
       refuses a record whose last microsecond moves by more than 1% of the amplitude. The 1.93% at
       slow is mostly this settling tail. No test runs the estimator on a known exponential yet.
     - agc_stable row at every corner.
   * - B2
     - The bypass timer is shorter than planned.
     - MNS (W 0.5 um, L 4 um) copies 0.83 to 1.13 uA of the 10 uA unit, not 1/16, and the
       inverter trips between 0.46 and 0.65 V, so the bypass ends 0.56 to 0.81 us after hold
       rather than 1.1 us. At slow the filter then joins while the start-up is still settling.
     - margin loss on settle
     - The cell's comments and the design notes give the measured delay (0.72 us after hold in a
       scratch run at tt). The settle row is measured across the join at every corner and sample.
     - settle row at every corner, with 8 samples.
   * - B3
     - The filtered pref line no longer follows vdd at once.
     - The part of the line capacitance that is not tied to vdd (the resistor's own capacitance,
       wiring, overlap to drains) holds pref for a few hundred ns after a supply step. In the
       reader's deck a 10 mV step of vdd moves the load current by 0.92% at 50 ns and 0.59% at
       240 ns, against 0.11% and 0.085% on the unfiltered line.
     - margin loss
     - Not changed. The specification gives a static supply range, and no row steps the supply. A
       capacitor from pref to vdd would load the line while it comes up (POTQ design notes, Bias-line
       filter). Deriving pref inside the core from the filtered nref is the cure if supply steps
       become a requirement.
     - none yet.
   * - B4
     - The core is unfiltered for about a microsecond after en.
     - An iref step within about 1 us of en reaches the core unfiltered and kicks the oscillation as
       before the filter (about 100% at tt and 125% at fast).
     - missing operating condition
     - The datasheet must state that iref is held steady through the start-up. The datasheet is not
       written yet (datasheet in signoff/pending).
     - none yet. The agc testbench steps iref at 4 us only.
   * - B5
     - The plan's test and bias source were not traceable to the specification.
     - The specification's text gives neither the iref step nor its 25% limit, and it asks for a
       constant-gm bias generator, while the filtered lines carry iref.
     - traceability
     - The step and its limit are the agc_stable row of the locked limits. The signal path takes its
       bias from iref by the decision of S3, and the constant-gm core serves only start-up and ready.
       bfilt sits on the iref lines, after the bias cell, so it does not load the constant-gm loop.
     - agc_stable and bias_start rows at every corner.
   * - E1
     - The ready delay keeps its charge while en is low.
     - en low for 500 ns or 20 ns, then high, gives no oscillation at cold.
     - breaks function
     - MNRD empties CRD whenever ready is low.
     - settle_reenable row at every corner.
   * - E2
     - Threshold followers at the mean bleed; threshold current from pref.
     - ff, 1.32 V, 125 C, low passives: io1 126.7 uA.
     - breaks amp
     - Followers at four and three bleeds; current from stacked nref units.
     - amp row at ff_hot_high_vdd (make crossings, outside CI).
   * - E3
     - The io2 tails' neutralization was a cmim, which follows the passives, not the tails' Cgd.
     - Nominal phase error +0.81 deg at fast, -0.76 at slow.
     - breaks phase
     - MNI, an NMOS overlap capacitor.
     - phase row; make phase (48 fast samples).
   * - E4
     - Start time hangs on iref pin capacitance, absent from testbenches.
     - 1 pF at iref, scratch tt osc run: settle 1.18 us, against 0.59 us.
     - missing operating condition
     - README: at most 0.2 pF; testbenches carry 0.2 pF.
     - settle rows.
