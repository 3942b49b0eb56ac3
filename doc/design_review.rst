POTQ design review
==================

The plan was reviewed before any circuit existed, mostly by reading and hand calculation, with a few
small ngspice benches at tt on single stages and on an ideal model of the loop. Nothing was run at
slow, cold or fast. Rows R1 to R14 are that review, and rows S1 to S3 come from a second reading once
the first cut had been sized. Each row names the testbench row or test that covers it, or says that
none does yet.

The first cut is built and has been through full sign-off runs at schematic level, at all four
corners and with 8 mismatch samples per corner for phase and ratio. The figures below come from the last
one, made after the agc tail moved to iref. Every row that it failed stands in signoff/pending, apart
from four pending rows that it found met (function, freq, amp and settle), which have since been taken
off the list. A row that is not met says so and names its key in signoff/pending (for example
potq:spec:thd).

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
       9 kOhm, which gives the tails 0.18 V, and z settles at vref, so vref sits at 0.73 V at cold.
       The pair is NMOS, because a PMOS pair left z no window at cold (POTQ design notes, PMOS input
       pair). The IP now oscillates at cold, since the agc's tail base and steering come from iref
       (POTQ design notes, agc tail from iref). Not met in full: at cold the xp PMOS cascode sits
       127 mV into triode at the xp peak and the CDU input cascodes about 30 mV, which leaves the
       ratio at 1.173 and THD at 14.3% there (POTQ design notes, Cold corner). Listed in
       signoff/pending (potq:spec:ratio, potq:spec:thd).
     - function, amp and thd rows at cold. The full run reads function 1 and amp 107.2 uA at cold,
       and thd 14.3%.
   * - R3
     - xp swings into the triode region of its output device.
     - With xp at the n input's level (about 0.3 V) and a swing near 180 mV, the xp device is in
       triode for about a third of each cycle. THD comes out at 4 to 10% and the xp current drifts
       8% from its io2 copy.
     - breaks thd and ratio
     - About 70 uA of DC through R (MPXS) lifts xp, and a 70 uA sink at the n input (MSX) takes it
       back. MPXS is a 1:7 PMOS mirror of one nref unit (MNXD, MPXD), with less Vdsat than the pref
       line, and the tail-tracking sources are twice as wide (MPXT 32 um, MPIT 128 um). At tt xp
       bottoms at 0.528 V, MCX keeps 25 mV over Vdsat and MPXC is 0.4 mV into triode at the xp peak.
       At slow MPXC is 147 mV into triode and MCX 8 mV, and at cold MPXC is 127 mV into triode. Not
       met at slow and cold. THD (9.40% at tt, 11.36% at fast, 14.3% at cold) did not follow the xp
       headroom, and a scratch run traces it to the agc ripple (POTQ design notes, THD and the agc
       ripple). Listed in signoff/pending (potq:spec:thd, potq:spec:ratio).
     - thd row at every corner. osc prints xp_min_v and the worst Vds - Vdsat over the last us of
       MCX, MPXC, MCI and MPIC (xp_out_margin_v, xp_src_margin_v, io2_out_margin_v,
       io2_src_margin_v). test_idd_and_xp
   * - R4
     - A mirror in the OTA output path cannot be both matched and fast.
     - A device matched to 0.8% at 40 uA needs 17 to 48 um^2, which puts the mirror pole at 30 to
       120 MHz. io2 then lags by 5 to 40 degrees at 24 MHz, and the extra loop lag pulls slow down
       to about 14 MHz.
     - breaks phase and freq
     - xp is taken from the vref-side drain of the pair through the NMOS cascode MCX, and io2 from
       the vref-side drain of the x4 pair through MCI. No mirror sits in either signal path. The DC
       is cancelled by cascoded PMOS sources. The cascode and tail bias lines carry 1 pF each and
       vref 2 pF, but the z to io2 lag still reads 5.13 deg at 26 MHz against the 0.7 deg budget.
       Not met: the nominal phase error at tt is +2.89 deg, and the worst sample reads 6.04 deg
       (cold, sample 4). Listed in signoff/pending (potq:spec:phase).
     - phase row with mismatch at every corner. cdu prints lag_io2_deg, the z to io2 lag at 26 MHz.
       test_io2_lag, test_cdu_post
   * - R5
     - The ratio budget leaves out the xp node and the CDU current gains.
     - Io2/Io1 = sqrt((1 + R/Rx)(1 + Cx/C1)) / sqrt(alpha_p alpha_n). Rx of 21 kOhm alone gives
       1.113, Cx of 0.1 pF gives 1.031 and alpha of 0.915 gives 1.093. Every term raises the ratio.
     - breaks ratio
     - Cx is kept under 30 fF and Rx above 500 kOhm (cascoded PMOS sources and an NMOS cascode at
       xp). The CDU uses low-voltage cascode mirrors with master and copy at equal Vds. The io2 to xp
       gain is exactly 4 (pair, tails and Rs scaled by 4) and is left free for centring the sum.
       Not met: the inputs read 278.7 ohm (p) and 310.1 ohm (n) at tt and up to 439.5 and 503.6 ohm
       at slow, against 100 ohm (potq:spec:rin_p, potq:spec:rin_n). The ratio reads 1.010 at tt
       nominal but 0.945 to 1.293 over the samples and corners, worst at cold, where MPXC in triode
       lowers Rx (potq:spec:ratio).
     - ratio row with mismatch at every corner, on the schematic now and on the extracted core
       later. rin_p and rin_n rows. test_xp_capacitance bounds rtrim's share of Cx at 15 fF.
   * - R6
     - A z copy does not sit at its master's drain voltage.
     - z is cascoded, so its mirror devices sit at the cascode sources while a plain copy sits at
       vmid. io1 came out 14 to 22% above its nominal copy of Iz.
     - breaks ratio and amp
     - Every z copy (the four io1 copies and the two half-size agc replicas) has an output cascode
       on vcp and vcn, biased like z's. The mirror itself stays simple.
     - ratio and amp rows. amp reads 102.7 uA at tt, and 98.6 to 110.0 uA over the four corners.
       Met.
   * - R7
     - Trim code 0 lies outside the agc range.
     - At code 0, R is 0.744 of nominal and gm_crit rises by 34%. A preset 30% above the code-16
       value leaves gm R at 0.97 k, and the oscillator never starts.
     - breaks function at a trim end
     - None yet. The first cut is built and run at code 16 only. The agc's tail range comes from
       iref (12 to 32 uA of tail-master current), so the OTA tail follows neither the trim code nor
       the rppd spread, and that range alone must cover the higher gm_crit at code 0.
     - not covered yet: the trim sweep make target (start and settle at codes 0 and 31 at slow, cold
       and fast) is not written. Listed in signoff/pending (trim_sweep).
   * - R8
     - A power-up with en already high skips the start state.
     - If the preset and the z hold act only while en is low, a supply ramp with en tied high starts
       the agc at the bottom of its range. It takes about 1.4 us to reach gm_crit and the growth
       starts from simulator residue. A testbench that raises en never sees this.
     - breaks function and settle at power-up
     - hold is the NAND of en and ready, with ready delayed by 200 kOhm and 1.5 pF (about 300 ns)
       inside the agc. While hold is high the integrator is preset to vpre through a transmission
       gate, and MHZ holds z 0.2 V under vref (RVH, 10.4 kOhm). Both are released once en is high
       and the delayed ready is asserted, and the release kicks z by that step, so the oscillation
       starts near its final amplitude.
     - agc testbench, which ramps the supply with en tied high and then steps iref (agc_stable row
       at every corner). bias_start is met, 0.026 us worst at slow. agc_stable is not met: 150.9% at
       tt, 198.7% at fast and 75.1% at slow, and no figure at cold (potq:spec:agc_stable).
   * - R9
     - The agc cannot settle within 2 us from a preset 30% high.
     - The envelope gain is w0/2, about 6e7 per second, so a 1 MHz crossover means Kp of about 0.1.
       Envelope models gave overshoot of 1.7 to 3.4 times, which cuts off the inputs, and settling
       in 2.3 to 5.6 us. The osc measurement window was still moving.
     - breaks settle, wrong figures
     - The replica is compared with an 8 uA threshold, and an inverter drives a charge pump of
       0.5 uA up and 5 uA down (duty 0.1 at the target) into a PI filter of 80 kOhm and 1 pF, with
       0.25 pF for the ripple pole. The fast attack trips at 12.8 uA (1.6 times the threshold,
       clear of the replicas' offsets) and sinks 10 uA from the integrator. The measurement refuses
       a window in which the envelope moves more than 1%. settle is met, at 0.32 us at tt, 0.40 us at
       slow, 0.32 us at cold and 0.76 us at fast. The loop is still not stable: agc_stable reads
       198.7% at fast and 150.9% at tt, worse than with the fast attack at 1.3 times (10.9% at tt),
       while far more sample runs settle. Two sample runs (sample 3 at slow, sample 2 at fast) are still
       refused by the window check (POTQ design notes, agc loop filter, agc filter trials and Fast
       attack threshold). Listed in signoff/pending (potq:spec:agc_stable, potq:spec:phase,
       potq:spec:ratio).
     - settle row at every corner, met. test_moving_envelope_refused,
       test_growing_record_refused_by_post, test_settle_takes_the_last_excursion
   * - R10
     - The amplitude loop cannot reach gm_crit.
     - gm_crit = k (1/R + 1/Rx)/alpha. With Rx of 21 kOhm the loop gain peaks at 0.80, and above a
       tail of 120 to 160 uA the gm falls as the tail rises, which reverses the agc's sign.
     - breaks function at tt
     - Rx is kept high by the cascodes at xp. k = 1.5 (C1 1.37 pF, C2 2.05 pF, R 5 kOhm) puts
       gm_crit near 0.3 mS. Rs is 1.5 kOhm, because at 2 kOhm the pair's Gm saturated near gm_crit
       (POTQ design notes, Gm ceiling at Rs = 2 kOhm). The tail master takes a 12 uA base plus 0 to
       20 uA from a long NMOS steering pair, both from iref, so it runs from 12 to 32 uA, and every
       tail is built of the same unit. Scratch runs with an ideal tail put gm_crit at a tail-master
       current of 17.7 uA at tt, 19.5 uA at cold, about 18 uA at fast and above 22 uA at slow (POTQ
       design notes, agc tail from iref). Met.
     - function_tt row, met. function row, met with 1 at every corner.
   * - R11
     - The p input's regulated cascode loses phase margin.
     - C1 is a short at GHz, so the p node also carries xp's capacitance. Cp of 115 to 155 fF, against
       133 fF for 45 degrees at 1.2 GHz, gives 40 to 48 degrees at slow.
     - margin loss on pm_p
     - Cx under 30 fF. The cdu testbench breaks each loop at the cascode gate with the real xp
       network attached. pm_p reads 66.2 deg worst (fast) and 70.5 deg at slow. pm_n reads 45.4 deg
       worst (fast), 48.7 deg at tt and 53.3 deg at slow. Met, with little margin on pm_n.
     - pm_p and pm_n rows, met at every corner. test_phase_margin_two_poles,
       test_phase_margin_first_crossing
   * - R12
     - Trim switches at the xp end of R load xp.
     - Switches at xp add about 0.4 pF there, which gives 17.8 MHz and a ratio of 1.118, and their Ron
       moves by 4 times over xp's swing.
     - breaks ratio, adds THD
     - rtrim's switched segments sit at the n end, which stays at DC.
     - freq and ratio rows. test_xp_capacitance (under 15 fF at code 16, tt and cold),
       test_switch_on_resistance_cold. Other codes wait for the trim sweep target, which is not
       written (trim_sweep in signoff/pending).
   * - R13
     - The agc senses io2's replica while the amp row judges io1.
     - io1 = io2/ratio, so every ratio error lands in the amplitude. The replica's DC at 0.6 V,
       left uncorrected, also gives about -6 uA of detector offset on 25 uA.
     - margin loss on amp
     - The agc senses a half-size replica of z (rep1), cascoded like z, against an 8 uA PMOS
       threshold mirrored from iref. A second half-size replica (rep2) feeds the fast attack. Not
       met: the replicas copy the z mirror devices (L 0.13 um, 0.26 to 0.52 um^2), so their DC
       offset against the threshold is several uA, and the regulated amplitude over the tt samples
       spreads from 97 to 139 uA. This fix assumed far better matching. Open (POTQ design notes,
       Replica offset). It is not in signoff/pending, because the amp row judges the nominal run
       only and is met.
     - amp row at every corner, which judges the nominal run only (98.6 to 110.0 uA over the four
       corners, met). The osc testbench prints the amplitude of every sample.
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
     - Measured in scratch runs at tt (POTQ design notes, mirror lag). The n path lags more than the
       p path in this cut, the opposite of this case's assumption, because the n master also drives
       the four io1 copies and the two replicas. Masters at L = 0.13 um give 2.6 deg (p) and 3.7 deg
       (n) at 20 MHz, and C1 and C2 were scaled by 0.86 to bring the frequency back. Not met: the
       ratio reads 1.010 at tt nominal but 0.945 to 1.293 over the samples and corners, worst at
       cold. Listed in signoff/pending (potq:spec:ratio).
     - ratio and freq rows. The cdu testbench prints rin and phase margin but not the path lags,
       which are scratch figures only.
   * - S2
     - The plan's OTA pair runs at a modulation that costs THD.
     - At k = 4 and N = 2 each pair device needs 1.6 mS at 83 uA, and the pair reaches 2 to 3% third
       harmonic.
     - breaks thd
     - k = 1.5 and N = 4 bring gm to about 0.3 mS, where the pair alone reads under 1% THD at tt
       (POTQ design notes, OTA pair sweep). The first cut regulates at a modulation of about 0.4.
       Not met: THD reads 9.4% at tt, which a scratch run traces to the agc ripple on the tail
       (POTQ design notes, THD and the agc ripple). Listed in signoff/pending (potq:spec:thd).
     - thd row at every corner, thd_stretch at tt (a stretch row, printed and gating nothing)
   * - S3
     - The constant-gm currents fall at cold.
     - At cold the constant-gm currents drop by about 40% while iref holds the signal current, so a
       block biased from that line runs short of current for its signal.
     - breaks function at cold
     - The CDU and z-copy bias comes from iref through the nref and pref lines of the bias cell, and
       it holds at cold (CDU input bias 28.6 uA at cold against 28.4 uA at tt, at the operating
       point). The agc's tail base and steering now come from nref as well, because the constant-gm
       line falls to 60% of its tt value at cold (7.5 against 12 uA in the bias testbench), and the
       IP oscillates at cold (POTQ design notes, agc tail from iref). Fixed for the CDU, the z copies
       and the OTA tail range. The ratio and THD at cold are still open (POTQ design notes, Cold
       corner), listed in signoff/pending (potq:spec:ratio, potq:spec:thd).
     - function and amp rows at cold, met (1 and 107.2 uA). ratio and thd rows at cold
