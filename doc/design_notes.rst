Design notes
============

Each note is a failure met while the circuits were built, with its cause and
the fix now in the sources. Figures come from schematic runs of ``signoff sim``
at the corner named.

Active-phase timer never ended
   In the first core run the timer comparator never fired within a 13 ns
   active phase. The 0.3 pF timing MIM plus about 0.06 pF of comparator gate
   and switch capacitance needed 14.5 ns to reach VREFF at 10 µA. The MIM is
   now 0.21 pF, which gives about 12 ns with the comparator delay.

X settled too slowly after a reversal
   With a 20 µA tail the amplifier left X 2.8 mV above VREFF at the next
   reversal at 12 MHz (tt), because its loop time constant was near 20 ns. The
   tail went to 40 µA, which halved the time constant (it was doubled again
   later, see the last note).

X overshoot after the active phase
   With I2 = 180 µA for 12.5 ns, X rose to 0.49 V after the active phase,
   because the amplifier also sources about 0.3 pC while X is below VREFF
   during the reversal. I2 went to 165 µA, about 2.1 pC of the 2.4 pC that OUT
   needs.

No defined state with EN low
   The amplifier's only feedback is C1, so X and OUT had no DC path once the
   biases were off, and the operating point left OUT at an arbitrary level. With
   EN low the amplifier now ties X to VREFF and OUT to VDD, so every enable
   starts from the same state and OUT ramps down to its first event.

Frequency depended on the time step
   With the default tolerance of ngspice the 6 MHz run gave 6.085 to 6.136 MHz
   for time steps of 0.1 to 0.5 ns, because the integration did not conserve
   charge well enough for a charge-balance oscillator. With ``reltol=1e-4``
   (set for every run in ``[spice]``) 0.5 ns and 1 ns steps agree within
   0.001 %.

Two packets per event at ff
   The first phase-logic draft re-armed too early at ff and 125 °C: one event
   gave two reversals 15 ns apart, X fell to -0.02 V and the odd/even period
   difference read -15 %. The re-arm now waits for ACT to end and for CMP to
   stay low through a filter of 5.6 to 21.6 ns.

I2 lifted X before the packet was sampled
   ACT started with the fire, a few nanoseconds before the reversal switches
   had moved, so I2 lifted X by up to 0.45 V (tt) while the old X-side switch
   was still closed. The sampled packet then depended on gate delays, which
   move with the supply. ACT now rises only when the new VSS-side switch has
   closed: the phase logic selects that switch with the toggle's next state,
   which is stable while the fire latch is set.

Frequency settles slowly after enable
   When EN rises, the vtoi amplifier's input pair kicks the 15 pF tap, by
   3.8 mV at the 6 MHz setting (``vtoi_enable``, tt, schematic). The tap then
   returns with its 4.5 µs time constant, so the frequency starts high and
   settles over some 20 µs, longer than any bench runs. The ``vtoi_enable``
   run with the amplifier's nodes saved showed the cause. With EN low the
   tail is off and its node rests near 0.38 V, and at enable it rises to
   about 1.1 V. The pair's wells were tied to that node, so the whole
   gate-to-well capacitance moved the tap. The pair's wells are now at VDD,
   which cut the kick to 1.07 mV at tt, 1.01 mV at ss and 1.17 mV at ff. At
   ss, -40 °C and 1.62 V the body effect costs no headroom there
   (``vtoi_dc``: nonlinearity 0.035 %, I1 at the top 25.8 µA, both as
   before). What is left comes in two equal steps, as the tail node rises
   and then as the load mirror's gate rises from 0.08 to 0.67 V, through the
   pair's overlap capacitance. Two cancellations were tried and dropped. A
   9 fF MIM from the enable inverter to the tap cancels the settled error,
   but it acts at the EN edge, before the amplifier starts, so the tap dips
   1.1 mV first. A 14 fF MIM from PBIAS made the largest move 1.04 mV at tt,
   1.23 mV at ss and 0.81 mV at ff, and 20 fF made it worse at every corner.
   The own row tap_kick (0.3 mV) stays in the pending list at 1.07 mV.

Threshold ladder charged after enable
   The early periods of osc6 ran up to 12 % short. A 10 µs run at tt, with
   VL, VM, VREFF and the tap saved, showed VL and VM 307 mV low at EN + 0.3 µs
   and 27 mV low at EN + 1 µs. The ladder is off while EN is low and charged
   its 1 pF taps through about 150 kΩ, a 0.3 µs time constant, so each early
   period ended on a higher VL than the last. The ladder now carries 9 µA
   with one 0.5 pF unit a tap, about 25 ns, and VM is within 1 mV of its final
   value from EN + 0.4 µs, ahead of the first CLK edge at EN + 0.73 µs
   (``osc6``, tt, schematic). It is still switched off with EN low.

Disabled current at ff
   The ``disabled`` run (EN low, transient, bench currents from their own
   supply, schematic) gives 0.009 µA at tt and 0.0002 µA at ss, but 6.2 µA at ff and
   125 °C. That current is off-state leakage. In a copy of that run with a
   0 V source in each block's supply, made before the amplifier's last
   change, it is 2.5 µA in the phase logic, 1.8 µA in the bias block,
   1.1 µA in the output comparator, 0.75 µA in the loop comparator and
   0.23 µA in the amplifier. The devices were located later, in the note
   "Off-state leakage of short PMOS".

Low-frequency span run too short
   The plan allowed 12 µs for VTUNE = 0.04 V. Because OUT parks at VDD and
   ramps down at only about 0.2 V/µs there, the first edge comes after about
   5 µs, and five edges need 16 µs at 0.4 MHz. The span run now lasts 16 µs.

X not settled at the next reversal at ff
   At the 12 MHz setting at ff (14.6 MHz there), the active phase left X
   about 180 mV above VREF, and the amplifier, with a 40 µA tail and a loop
   time constant near 20 ns, brought it back only to 23 mV by the next
   reversal (3.9 mV at tt, against a budget of 2 mV). The packet grew by the
   residue, so the top of the range read low at ff. The tail is now 80 µA,
   which doubles the loop bandwidth to 15 MHz. The ``review_core`` run
   (``signoff sim``, schematic) then gave 0.97 mV at tt, 0.62 mV at ss and
   9.2 mV at ff. The next note removed most of the ff overshoot.

Ramp peak too low under mismatch with a smaller I2
   With the faster amplifier, I2 was first cut from 165 to 125 µA, which
   brought the X error at ff down to 4.6 mV. The ramp peak then cleared VM by
   only 143 mV at half comparator bias (tt), and mismatch sample 4 of
   cmp_bias_mismatch cleared it by 28 mV and moved the frequency by 0.68 %,
   over the 0.5 % limit. The peak margin spreads by about 50 mV rms over the
   ten samples, and the mismatch that causes the spread is not found yet. I2
   is back at 165 µA: the ten samples then keep at least 159 mV of margin and
   move the frequency by at most 0.018 % (``signoff sim`` of cmpbias, tt,
   schematic). At 145 µA the least margin was 86 mV.

Active-phase timer late at ff
   The ``discharge_tran`` run of the discharge cell alone showed Tact of
   12.1 ns at tt but 14.5 ns at ff, although the timing capacitor is smaller
   there, so the lift was 1.79 times the packet at ff against 1.25 at tt. The
   timer comparator's output CO can only rise to about VREF + VSG, and at ff
   that is close to the threshold of the inverter that followed it, so the
   comparator took 5.6 ns instead of 2 ns. The inverter is now a second stage
   of a copy of the mirror load against half the tail current, which trips
   where the pair balances. The comparator now takes 2.0 to 2.1 ns at every
   corner, the lift is 1.19 to 1.37 times the packet, and the ``review_core``
   X error at ff fell from 9.2 to 4.8 mV (``signoff sim``, schematic). What is
   left at ff is mostly static: with a DC gain of 35 dB there, X follows OUT by
   OUT/A during the ramp, and because OUT is always near VL at a reversal this
   part scales the packet rather than bending the law. It is still over the
   2 mV budget and stands in the pending list.

Reference filter pole at 4.4 MHz
   The ``bias_dc`` run of the bias block alone put the VREF low-pass pole at
   4.4 MHz (tt), above the 2 MHz budget. Its three MIM units had been sized at
   24.35 µm, which gives 1.2 pF each, not the 4 pF intended. They are now
   44.57 µm, 12 pF in all, and the pole is 1.1 to 1.6 MHz over the corners
   (``signoff sim``, schematic).

Timer output undefined with EN low
   With EN low the timer comparator's biases are off, so its output CO floats
   and the node that drives TEND had no defined level, both with the first
   inverter and with the second stage that replaced it. A PMOS gated by ACT
   now holds that node high whenever ACT is low, so TEND is low at every
   enable (0.6 µV with EN low in the osc6 run at tt, schematic) and returns low
   as soon as ACT ends. The timer comparator's delay moved by 0.02 ns
   (``discharge_tran``).

Amplifier gain at ff limited by the load on OUT
   The amplifier had 35 dB of loop gain at ff, which left X 4.8 mV from
   VREFF at a reversal. Its load was a simple PMOS mirror, and the input pair
   was short. The load is now a low-voltage cascode, the pair is w = 480,
   l = 0.35 on a 120 µA tail, and the folding sinks carry 75 µA. The
   ``review_core`` X error is then 0.12 mV at tt, 0.19 mV at ss and 1.29 mV at
   ff (``signoff sim``, schematic). The DC gain with its real load on OUT
   (``csa_loop``) is 52.0 dB at tt and 51.7 dB at ss but only 46.5 dB at ff.
   At 125 °C the vtoi sink's output conductance and the off I2 switch, which
   leaks 0.86 µA, load OUT with about 4 µS, and that caps the gain near
   gm/4 µS whatever the amplifier's own output resistance. A pair of w = 160
   gave 45.1 dB and the pair of w = 480 gave 46.4 dB before the load was
   widened to 40 µm. The amplifier now draws about 135 µA, and power at
   the 12 MHz setting is 0.585 mW at tt. The leaking I2 switch was the
   larger load; the note "Off-state leakage of short PMOS" removes it, and
   the gain at ff is now 52.1 dB.

Cascode bias of the amplifier load at ss
   A single long PMOS diode first set the load cascodes' gate, and at ss it
   sat at 0.04 to 0.12 V, which pushed the load into triode. A narrow device
   in triode under a diode now tracks the cascode's VSG, and the load devices
   are 40 µm wide so that the NMOS cascode stays saturated at ss and −40 °C.

Frequency spread from the vtoi mirror and load
   Ten mismatch samples spread the 12 MHz setting by σ of about 4.4 %. The
   mirror units (w = 8, l = 0.35) run in weak inversion, where the kit's
   σ(VT) of 7.36 mV·µm/√(WL) gives about 2 % of I1. The units are now
   w = 24, l = 1.05, nine times the area at the same W/L. The longer channel
   moves the mirror input 44 mV closer to VR at ss, −40 °C and 1.62 V, and
   it still clears VR = 0.35 V by 120 mV. In a vtoi-alone run at the 12 MHz
   setting (ten samples, tt), I1 then spread by 0.71 %, and what remained was
   VR, at σ = 2.68 mV, mostly from the amplifier's NMOS load mirror (w = 1,
   l = 4). That mirror is now w = 2, l = 8. With both changes, I1 at
   VTUNE = 1.25 V spreads by 0.60 % and VR by 2.1 mV there
   (``signoff sim signoff/hingeramp.toml vtoi_dc --samples 10``, tt,
   schematic). The frequency at the 12 MHz
   setting then spreads by σ/mean = 1.39 % (``cmpbias``, ten samples, tt;
   1.50 % before the load change).

Slow start of the larger mirror
   The larger mirror puts about 1.3 pF on its gate line, which only the pass
   device's current discharges after EN. At VTUNE = 0.04 V, ss and 125 °C,
   I1 reached 99 % only 2.06 µs after EN. A pull-down of 2.5 µA on the gate
   line, timed by a 0.5 pF MIM from a 1.25 µA copy to about 0.25 µs, brings
   that back to 1.09 µs. It stops by itself once the mirror input carries its
   current, and it is off with EN low, so it does not touch the tap.

Linearity gain run too short at ss
   The linearity bench first finds the corner's gain from a 2 µs run at
   VTUNE = 0.6 V. With the larger vtoi mirror, the ninth CLK edge at ss came
   at 2.04 µs, after the end of the run, so the gain and the six settings that
   follow from it had no value. That run now lasts 2.5 µs.

Off-state leakage of short PMOS
   With EN low the IP drew 6.24 µA at ff and 125 °C (``disabled``). A
   per-device listing of that run (``signoff sim ... disabled --corner ff
   --schematic``, each MOSFET's drain current saved) put nearly all of it in
   pfet_01v8 devices of l = 0.15 that are off with their full supply across
   them: the ladder switch of the bias block (1.75 µA), the output stages of
   both comparators and about twenty gates of the phase logic. At ff and
   125 °C an off pfet_01v8 leaks 0.27 µA/µm at l = 0.15, 22 nA/µm at l = 0.18
   and 5.7 nA/µm at l = 0.2, against 0.3 nA/µm for the nfet at l = 0.15;
   at ss and −40 °C its drive falls by 20 % from 0.15 to 0.18. Every short
   PMOS is now l = 0.18, except the timer comparator pair of the lift, the
   two comparator cores and the loop comparator's S2 inverter. That inverter
   at l = 0.18 moved the loop comparator's delay at ss from 9.75 to 9.98 ns
   (10 ns budget), because its switching threshold moved on the slow S2
   edge, and a wider device only loaded S2 more. The disabled current now
   reads 0.0004, 0.0002 and 0.80 µA at tt, ss and ff. The I2 switch was among
   the leaking devices: with its gate high it leaked about 0.9 µA into OUT
   at 125 °C, which capped the amplifier's DC gain with its load at 46.5 dB
   at ff. At l = 0.18 that gain is 52.1 dB (``csa_loop``), and the X error at
   a reversal is 0.29, 0.08 and 0.64 mV at tt, ss and ff (``review_core``).
   These two runs and ``disabled`` simulate the extracted core.

Operating point lost in one mismatch sample
   After the PMOS length change one ``spantop`` sample (ss, 125 °C, seed 10)
   read 11.37 MHz against 12.46 MHz or more in the other nine, with a
   period that still shortened over the run. Its operating point had failed
   (gmin and source stepping), and ngspice's transient-op fallback left the
   VTUNE tap at 0.370 V instead of 0.417 V, so I1 was 12 % low and was still
   recovering with the tap's 4.5 µs time constant. The earlier runs had
   already noted the fallback in ``spantop`` and ``supply``. Some nodes float
   while EN is low, and with ``rshunt=1e12`` (1 TΩ from each node to ground,
   at most 2 pA) in both configurations the same sample's operating point
   converges directly with the tap at 0.4165 V. The floating nodes were not
   located one by one.

The drawn core
--------------

These notes come from building layout/core.tcl. Figures are from
``signoff extract`` and ``signoff run signoff/core.toml``, or from
``signoff sim`` on the oscillator with the extracted core, at the corner
named.

Input pair shorted to VREFF
   The first extraction merged X, VREFF, TAIL, F1 and F2 into one net. The
   script had assumed that a generated transistor's strips span ±w/2 about
   the cell origin. With gate contacts on one side only, the generator shifts
   the diffusion by about 0.18 µm away from them, so the strips of the
   top-contacted quarters reached the bottom gate bar of their neighbours.
   The script now measures each generated cell (diffusion contacts and poly
   contacts) before it places it, and stops if a strip comes within 0.14 µm
   of a bottom gate bar.

Rows too close to their taps
   KLayout and Magic found 19 and 271 diffusion-to-tap spacing errors
   (difftap.3, 0.27 µm): the lowest feature of each row sat 0.25 µm above the
   row's tap. It now sits 0.4 µm above it. The planted layout fault
   tap_too_close puts the old spacing back.

Metal3 lines too close to the MIM plates
   The first array ran its metal3 lines 0.5 µm from the bottom plates, which
   breaks capm.2b (1.2 µm from a bottom plate) and capm.11 (1.34 µm from
   capm). The row channels are now 4.6 µm and the column channels 4.0 µm
   wide, with the lines 1.6 µm and the bottom-plate vias 1.4 µm from the
   nearest plate. A lone 0.4 µm via pad on metal3 under the dummy ring's
   ground tap also broke the 0.24 µm² minimum area; it is now 0.6 µm wide.

MIM top plate counted twice
   With Magic's netlist as it is, the oscillator ran at 5.63 MHz at tt
   against 6.04 MHz on the schematic, below the 5.7 MHz of function_tt. A lone
   generated unit, extracted alone, shows 22.34 fF between its plates beside
   the 0.502 pF device: the sky130A deck applies its metal4-over-metal3
   overlap (84.03 aF/µm²) and fringe under the top plate, although the capm
   plate, which is tied to metal4, lies between them and the kit's model
   already holds the unit's whole plate-to-plate capacitance. The same
   double count was reported and fixed for another kit's Magic deck (IHP Open
   PDK, "Extraction(cmim): double capacitance count for top-plate
   capacitor"). hingeramp/extracted.py takes 22.34 fF per unit off the
   coupling between the two plates' nets and keeps every other device and
   capacitor of Magic's netlist; both sign-off configurations simulate that
   netlist (``extracted`` key), and signoff checks that it matches the
   schematic. Without the correction every frequency reads about 4 % low.

Odd and even packets unequal
   The first drawn core read an odd/even difference of 0.196 % at tt
   (``osc6``), against 0.1 %. Beside C2 itself, plate A carried 55.7 fF to
   other nets and plate B 50.3 fF, mostly because the A track ran beside X
   and the B track at the edge of the bus. The bus now runs OUT, B, X, A,
   FB, so each plate has X on one side and the OUT node on the other (FB is
   OUT in the oscillator), the FB track runs as high as the OUT track, and the
   two ground switches swapped places in their row. A and B now carry
   61.62 fF and 61.75 fF, and the odd/even difference reads 0.009 % at tt.

Switch resistance read from the extracted core
   review_core read the switch resistance from the devices' gds, which the
   extracted netlist renames, and the failed vector voided the whole run. The
   resistance now has its own bench, review_switch, which runs on the
   schematic; review_core keeps the X error, on the extracted core.

OUT sink sized for the extracted load
   With the extracted core the X error at a reversal read 0.41, 0.43 and
   1.60 mV at tt, ss and ff (``review_core``, 12 MHz setting). The sink took
   1.5·I1 from OUT, which covers CL alone. OUT also carries about 54 fF of
   extracted wiring in the core, its drains, the 30 fF estimate between
   blocks, the sink's own drains and the comparator inputs, about 0.14 pF in
   all, and the amplifier had to supply that share of the ramp. A quarter
   sink unit makes the sink 1.53·I1, and the X error now reads 0.30, 0.10 and
   0.75 mV. Under local mismatch (ff, ten samples) it reads 0.32 to 2.96 mV
   with σ 0.97 mV, static within each run; that stays in signoff/pending as
   sink_spread.

Model and test-mode controller
------------------------------

X undefined in the fit's operating point
   The model fit first read the amplifier's virtual-ground level from an
   operating point of the core with FB joined to OUT. C1 gives X no DC path,
   so the operating point left X at 0.7 mV and the held-X runs would have
   been wrong by the whole of VREF. The level deck now servoes X at DC until
   OUT sits at 1.0 V, as the noise bench does, and reads 0.3999 V at tt. The
   fit also fails when the servo leaves OUT more than 50 mV from 1.0 V.

Fit deck took minutes
   With the servo, the vtoi law and the packet in one deck, the DC sweep of
   VTUNE took 97 s and the packet's transient 92 s at tt, because every point
   solved two extracted cores and the servo's behavioural source. The fit now
   runs three decks (level, vtoi, packet), about 15 s for each supply and
   temperature, and the bench takes about 3 minutes a corner with the whole
   oscillator and the noise run.

Slow oscillator's window opened before its domain left reset
   In the first controller the window opened as soon as TEST rose. The
   oscillator domain leaves reset only after two OSC_CLK edges, so with a
   slow oscillator right after reset the window opened while that domain was
   still in reset, and two cocotb cases failed: a reference 100 times the
   oscillator's frequency, and a 150 kHz part right after reset. The window now waits for the oscillator
   domain's ready flag, through a synchroniser, and times out after 1024
   reference cycles with count 0 and pass 0 if it never comes. The
   SystemVerilog case slowest_part_right_after_reset fails on the old
   controller.

Repairs of the complete build
-----------------------------

These notes come from the repairs R11 to R18 (doc/design_review.rst). Every
figure is from ``signoff sim signoff/hingeramp.toml`` at the corner named, with
the drawn core extracted in the oscillator runs and every other block from its
schematic.

Top of the range still moving at ss
   At ss, −40 °C and VTUNE = 1.25 V the periods after EN read 15.20, 14.59,
   14.27, 14.00, 13.89 and 13.86 MHz, and the 1.2 µs span run reported a
   frequency that was still falling. One 6.4 µs run that saved the tap, GATE,
   VR, MIRIN, the start pulse and the cascode bias VCAS showed the cause. VCAS
   drove about 0.5 pF of cascode gates from a 1.25 µA weak diode, so at EN it
   slewed for about 0.3 µs and starved the mirror. The mirror gate line's
   swing then lifted VCAS above VDD, which cut the cascodes off, and MIRIN
   and VR fell to about 0.06 V. The vtoi loop, whose pass device sits in
   triode at that corner, took about 1.1 µs to recover. The cascode bias now
   carries 5 µA, and the same run settles 0.77 µs after EN at 13.84 MHz. The
   span and spantop runs at the top now last 2.4 µs and read their last 1 µs.
   The 4.5 % gap between the model and the transistors at that corner was
   this unsettled run: the model now reads 0.39 % from the settled figure.

Supply figure read in a moving window
   The supply row at ss read 0.45 %, against 0.04 % from the model. Read in
   settled windows (the last 2 µs of runs that end 4.2 µs after EN) it reads
   0.08 %. The earlier figure was the tap's recovery from the kick at EN, not
   a supply effect.

Tap kick, fourth attempt
   Starting from 0.97, 1.05 and 1.27 mV at VTUNE = 0.04, 0.43 and 1.25 V (tt),
   a 45 pF tap alone gave 0.33, 0.36 and 0.44 mV. Adding a 6.3 fF MIM from
   PBIAS and an 8.2 fF MIM from MIRIN to the tap, which move the other way as
   the amplifier starts, gave 0.15, 0.16 and 0.26 mV; PBIAS falls 10 to 15 ns
   before the tail node rises, which leaves a −0.15 mV spike. Three other
   schemes were worse: precharging the amplifier's nodes to VDD with timed
   discharges (0.18 mV at the top), clamping the tail node to the tap while
   disabled (0.34 mV at ss), and a replica diode fed by a copy of the load
   (0.45 mV). The tap is now 42 pF with 5.6 fF from PBIAS and 8.2 fF from
   MIRIN: 0.16, 0.15 and 0.15 mV at tt, 0.18, 0.18 and 0.26 mV at ss, and
   0.23, 0.23 and 0.25 mV at ff (``vtoi_enable``). This meets the own row
   (0.3 mV) but not the 0.15 mV design target. A fixed capacitor does not
   follow the devices' charge across the corners, so ss is over-cancelled
   and ff under-cancelled. The tap pole moved from 35 to 12.6 kHz at tt.

Runt clock at enable
   With EN low OUT was parked at VDD, above the amplifier's output range. At
   EN (tt, 12 MHz setting) X fell from 0.40 to 0.16 V, VREFF was pulled 60 mV
   low, OUT stayed at VDD for about 0.5 µs and the amplifier then slewed it
   down, so the first CLK periods were as short as 0.908 of the settled one.
   bias now buffers EN and times a start window of 0.31 to 0.38 µs. In it X
   stays tied to VREFF, OUT is held at PARK (0.65·VDD) and the VREF filter is
   bypassed, while the amplifier's tail comes up; then X and OUT are released
   together. The figure below shows the ``enable`` bench (records/enable.toml)
   at tt before the repairs and on the final circuits.

   .. figure:: enable.png

      OUT, X, VREFF and CLK after EN at the 12 MHz setting, tt, before the
      repairs (left) and on the final circuits (right); drawn by
      hingeramp/enable_plot.py from two runs of the ``enable`` bench.

Park held against a running amplifier
   A first start window of about 1 µs, which waited for vtoi's I1, let OUT
   fall to 0.06 V at ss before release. Once I1 and the sink flow, the PMOS
   park switch cannot carry the sink and the amplifier's output current. The
   window now ends once the amplifier's tail is up, 0.31 to 0.38 µs after EN,
   before I1 arrives.

Reference bypass left half on
   The start window's end, RUNB, falls slowly with its timer's ramp, and at
   release it left the VREF filter bypass half on, so VREFF sat 28 mV high.
   A squared copy of the window drives the bypass and the window gate.

Start window too short at ff
   A 0.6 pF window timer (RUN 0.22 µs after EN at ff) gave a first-period
   ratio of 0.648 at ff against 0.936 with 1 pF, because at ff I1 arrives
   0.25 µs after EN and overshoots while the amplifier is still coming up.
   The timer is 1 pF.

Longer fold sinks carried more current
   Fold sinks of four times the area at the same W/L (w = 60, l = 2) drew
   111 µA against 81 µA, because a unit of W/L carries more at l = 2 than at
   l = 1, and the amplifier's gain fell to 49.9 dB at ss. They are now
   w = 43.2, l = 2.4, 3.5 times the old area, at 65 µA with a 100 µA tail.

Packet fit lost reversals at ss
   With comparator events 50 ns apart, the phase logic driving the model's
   packet run made one reversal for four events at ss, −40 °C and 1.53 V,
   because its re-arm filter needs about 30 ns of CMP low there. The events
   are now 100 ns apart.

Level shift latched up
   A level shift between the pass device's drain and the mirror gate, fed by
   an I1/32 copy of the mirror's outputs through 310 kΩ, latched up at ss
   (I1 = 219 µA): once the input cascode entered triode, the copy fed itself.
   It was dropped.

Noise bookkeeping
   The noise parser first counted each device's parts as well as its total,
   and put them in the catch-all group. It now reads every name form that
   ngspice writes and fails on one it does not know.

Law spread from the mirror's unit ratio
   With R at I1/2 the mirror compared four input units against eight output
   units, all in weak inversion, and law_spread read 0.0136 (``cmpbias``, ten
   samples at tt), against the own row's 0.010. R now carries 2·I1, so
   sixteen input units face the eight output units, and every unit is
   w = 46, l = 2 (92 µm², 3.7 times the area at about the same W/L).
   law_spread reads 0.0085, and I1's gain spreads by σ 0.42 % instead of
   1.23 % (``vtoi_dc``, ten samples).

R as one strip
   R at 2·I1 first was one strip of w = 0.69, l = 14.53, and the gain spread
   grew (σ 0.303 against 0.276 µA/V), because so short a strip mismatches by
   about 1.1 %. R is now a 5 × 5 array of the same strip, 25 times the area.

Cascode bias lifted at ss
   With 29 cascodes on VCAS, their sources lifted VCAS to 1.2 V at ss and
   VTUNE = 1.25 V, 0.3 µs after EN. The cascodes cut off, MIRIN fell to 0.27 V
   and the tap kick rose to 0.324 mV. VCAS now carries 1 pF and the start
   pulse holds it at VSS.

Runt first periods from vtoi's start
   The shortest CLK period after EN read 0.45, 0.72 and 0.78 of the settled
   one at tt, ss and ff (``cmpbias``, 12 MHz setting) once the core's start
   window was in. The amplifier was released cleanly, but I1 then arrived as
   a burst: MIRIN was pulled far below its running level, the ramp ran three
   times faster than normal and OUT fell to 0.52 V, far below VL, so the next
   period was short. A stronger start pulse (10 µA), the held cascode bias and
   OTA loads of w = 4, l = 8 (loads of w = 8, l = 16 charged their gate too
   slowly and let VR overshoot 40 % at ff) bring the ratio to 0.98 or more at
   every corner.

First period under mismatch
   With PARK at 0.65 of VDD the amplifier held OUT about 120 mV above VM
   after release, and the first ramp crossed VM while the amplifier was still
   answering I1's arrival (X 20 mV above VREFF). That ramp was steeper than a
   settled one, and the first period read 0.932, 0.944 and 0.947 of the
   settled one in three of the ten ``cmpbias`` samples at tt, although the
   corners read 0.98 or more. PARK is now 0.75 of VDD, and OUT waits at
   about 1.17 V at tt, near where the lift leaves it in a running period. The
   first period then reads 0.9949 to 0.9995 of the settled one over the ten
   samples at tt, 0.991 at ss and 0.9905 at ff (``signoff sim`` of
   ``cmpbias``, schematic blocks and extracted core), and the own row
   first_period_mismatch holds it at 0.95 in every sample.

Kick of a larger vtoi amplifier
   A vtoi OTA at four times the tail current with its pair at l = 1 kicked the
   tap by 0.6 to 0.9 mV, and doubling both cancellation capacitors left 0.32 to
   0.6 mV. The pair's channel charge goes as its current times L squared, so
   the pair is now w = 64, l = 0.5 at a 10 µA tail.

Noise of the tuning path
   The estimate at tt is ``noise`` at 12 MHz with the corrected bookkeeping
   (every device that reaches X, the packet term accumulated). The changes
   were taken one at a time. The own row phase_noise_tt (−96 dBc/Hz) is
   missed after three attempts, and the best figure is −95.79 dBc/Hz.

   .. list-table::
      :header-rows: 1

      * - Change
        - Term moved (dBc/Hz)
        - Power
      * - OUT sink from four output units into a degenerated 1:3 NMOS mirror
        - sink −102.4 to −112.3
        - +12 µW
      * - Fold sinks at 3.5 times the area, tail 120 to 100 µA
        - amplifier −102.7 to −106.9
        - −36 µW
      * - Tap filter 15 to 42 pF (pole 35 to 12.6 kHz at tt)
        - divider −103.2 to −111.7
        - none
      * - vtoi OTA loads w = 2, l = 16
        - OTA −97.3 to −98.2
        - none
      * - R carrying 2·I1 from sixteen input units
        - R −103.6 to −109.6, mirror −95.7 to −99.4
        - +52 µW
      * - vtoi OTA tail 2.5 to 10 µA, pair w = 64, l = 0.5
        - OTA −98.2 to −102.1
        - +14 µW

   The first attempt (the sink, the fold sinks, the tap and the OTA loads)
   read −92.6 dBc/Hz, the second (R at 2·I1 and the 10 µA OTA) −95.79. The
   third, a 20 µA OTA with its pair at l = 0.36 and loads w = 8, l = 8, read
   −96.16 for 18 µW more, but it raised I1 near VTUNE = 0 at ff by 230 nA, so
   span_low at ff read 1.013 MHz against its 1 MHz limit, and it was taken
   back. The mirror's output units are now at their shot-noise floor, about
   −99.4 dBc/Hz at 19.2 µA, and at ss, −40 °C and 1.62 V only about 7 mV of
   headroom is spare for degeneration, which is not enough to lower it.

OUT sink under mismatch
   The X error at a reversal under local mismatch (``review_core``, 12 MHz
   setting, extracted core, ten samples at ff) reached 4.42 mV with the sink
   copied from one output unit into a 1:12.25 NMOS mirror. In the first
   attempt the sink came from four output units into a degenerated 1:3 NMOS
   mirror, and the worst sample read 2.28 mV (seed 31, read 0.5 ns before the
   X-side switch opened). In the second, the mirror units grew to 92 µm² with
   R at 2·I1; read where the ground-side switch opens, the worst sample is
   1.54 mV with seed 31 but 2.06 mV in signoff's default samples, and under
   the same default samples tt reaches 2.21 mV and ss 2.66 mV. The sink's
   ratio spread fell from σ 2.8 % to about 1.4 %, and degenerating it at four
   times the area took it only to 1.35 %.

   The third attempt split the error by device before resizing. Replacing the
   sink by an ideal 1.53·I1 copy in the same ten samples at ff left σ 1.0 mV
   (0.33 mV came from the sink). Each group's threshold was then moved by 2 mV
   in the nominal run, and the change of X read: the input pair passes its VT
   to X at 0.99, the fold sinks at 0.80, the PMOS sink copy at 0.65, the NMOS
   sink mirror at 0.22, the load mirror at 0.21; cascodes and lift stay below
   0.03. Weighted by the kit's VT spread for each area, that made σ 0.87 mV:
   pair 0.63, loads 0.39, fold sinks 0.37 and the vtoi sink 0.35. With every
   transistor's VT set back to nominal in a mismatch sample, resistors and
   capacitors moved X by less than 0.05 mV. (These runs used one-off decks,
   not kept in the project.) So the pair doubled in width
   (w = 960, l = 0.35), the fold sinks went to w = 79.2, l = 4.8 (3.7 times
   the area), the loads to w = 56, l = 0.7 and the NMOS sink units to
   w = 11.32, l = 2.83, for a predicted σ near 0.6 mV.

   Three side effects set those sizes. Loads at four times the area lowered
   the mirror pole and cost 1.2 dB of packet noise, and a pair of w = 1440
   cost 0.9 dB, so both stayed smaller. Sinks at l = 4.8 and W/L 14.9 drew
   65 µA at tt but 59 µA at ff and 125 °C, where the pair takes 55 µA; the
   cascodes starved and X sat 7.9 mV low at ff. At W/L 16.5 they draw 72 µA at
   tt and leave the cascodes 10 µA at ff. The redrawn OUT then wanted a
   larger sink: the nominal X error was 0.66, 0.42 and 0.75 mV at tt, ss and
   ff, and an eighth sink unit in place of the sixteenth (sink 1.56·I1) brings
   it to 0.09, 0.22 and 0.11 mV (``review_core``, nominal). The redrawn
   core ended SIGNOFF PASS, the amplifier's phase margin at ff fell from
   80.2° to 70.4° (``csa_loop``), and the noise at tt read −95.88 dBc/Hz.

   With the pair drawn as 96 fingers of w = 10 a side, signoff's ten default
   samples read at worst 1.26 mV at ff, 1.51 mV at tt and 1.66 mV at ss.
   Those fingers slowed every bench (next note). Redrawn as 48 fingers of
   w = 20 a side, the same seeds draw other values: the worst reads 1.62 mV
   at tt and 2.12 mV at ss, and one sample at ff reads 12.3 mV. In that
   sample the D2 side of the fold has no current left. At ff and 125 °C the
   two fold sinks carry about 130 µA against a tail of about 110 µA, and the
   tail is copied through XMB1 and XMB2, small devices whose mismatch moves it
   by several µA against the sinks. Over those ten samples σ at ss is about
   1.2 mV, no better than before, so the split taken at ff does not carry
   over to ss. The circuit went back to the second attempt's sizes;
   sink_spread stays in signoff/pending with its three attempts, and the
   fold's current margin, the same 20 µA at ff in that circuit, stands there
   as fold_margin.

Twice the pair's fingers slowed every bench
   The wider input pair of the third sink_spread attempt first doubled its
   fingers (96 of w = 10 a side). Every finger is a device of the extracted
   netlist, and osc6 at tt took 140 s instead of 106 s, each beside one other
   run. In a CI run each bench took 1.5 to 1.9 times as long, and after 22
   minutes the rows' check had got as far as the previous run had in 11; that
   run was stopped. Fingers of w = 20 kept 48 a side, and osc6 took 100 s again.
   Fingers that tall put the far end of the p-diffusion more than 15 µm from
   the row's well tap (LU.3), so the pair's two rows carried a second tap
   along their top edge. That circuit was taken back (previous note).

DAC full scale under mismatch
   With R_D at 112 kΩ the tuning DAC's full scale read 16.95 MHz at tt but
   16.27 MHz in one of ten mismatch samples (``tdac_dc``, from the unit
   currents and the tt packet of 1.65 pC), under the 16.5 to 18 MHz that the
   plan asks for. R_D is now 110 kΩ, and the full scale reads 17.29 MHz at tt
   and 16.60 to 17.52 MHz over the ten samples. The sinks keep 58 mV of
   saturation margin at ff.

Clamp of the modulator lost in synthesis
   fdac first clamped its code to 1 to 1023 with a choice between constants
   in front of output flops that load from the word while EN is low. Yosys
   0.69's ``opt`` dropped that choice, so the gate-level netlist gave code 0
   for word 0 while the RTL simulation gave 1, which is the case that stops
   the oscillator for good. The clamp is now written with masks, and the
   SystemVerilog bench and the cocotb bench pass on a Yosys netlist of the
   final RTL with the kit's cell models (run outside CI). The stock flow also
   leaves flops with an asynchronous load unmapped, so a flip-flop map turned
   them into flops with set and clear. The revised fdac has no such flop
   (next note), and its bench runs on the routed netlist in CI.

Modulator start without asynchronous loads
   The first fdac loaded its code and mode into flops asynchronously while EN
   was low, which simulated only through a process hidden from synthesis,
   and ran on a divided clock that does not exist while DIV2 is low. fdac
   now takes CLKR and divides it by four inside. Latches that are
   transparent while EN is low hold TUNESEL, SD_MODE, the word and
   FCW_LOAD; before the second DAC edge the outputs come from the latches
   through a select, and the output flops take the latched code on the first
   edge, so that both sides of the select agree when it moves to the flops.
   Every flop either resets to a constant or first loads on the first DAC
   edge.

Power of the modulator's clocks
   fdac's first routed netlist of the revised plan drew 56.9 µW at tt at the
   12 MHz word with the DAC clock at CLKR / 4 (flow/power.tcl with the
   activity of that run's own gate-level netlist). Half of it was the clock
   trees: the stock flow built them of clkbuf_16 only, three of them for
   the prescaler's two flops at 12 MHz, and added dummy loads at the leaves.
   A tree of clkbuf_2 and clkbuf_4 without dummy loads (CTS_ARGS in
   fdac_config.mk) brought it to 38.1 µW, above the 30 µW that the DAC-mode
   budget leaves fdac. Most of the rest was the clock energy of 150 flops,
   and 87 of them, the word register and the thermometer flops, change on
   few edges. Clock gates on those two groups bring fdac to 26.1 µW.

Latches in the timer
   With the configuration latches' D-to-Q arcs timed, OpenSTA 3.1 (in
   OpenROAD) crashed in its check of a common clock path while it worked out
   the time a path borrows through a latch. The latches are transparent only
   while EN is low and the DAC clock stands still, so fdac_constraint.sdc
   disables their D-to-Q arcs and times them as closed, launched by EN.

Toggle beside the undivided clock
   With the toggle of clkdiv running while DIV2 was low, its switching moved
   the undivided CLK edges by up to 65 ps every other pulse through the
   output select, and one CLK high time at ff came out 10 ps shorter than
   CLKR's. The toggle is now held clear while the select is undivided, and
   the select releases it only while CLKR and the toggle are both low.


Dump node at low codes
   The DAC's dump node first sat on two mirror-sized PMOS diodes. At low
   codes it carries nearly full scale, and at ss, −40 °C and 1.62 V it fell
   to about 0.3 V, where the split cascodes sharing the binary segment's sink
   starved the dumped units; the unit sums, read at code 1023 where the dump
   is idle, did not show it. The dump load is now sixteen vtoi mirror units,
   so DUMP at code 1 sits where MIRIN sits at full scale (0.446 against
   0.445 V at ss), and ``tdac_dc`` also reads the output current directly at
   codes 1, 25, 31, 32, 512 and 1023 and at the code below each.

Cascode bias follower out of headroom
   A follower on VCN, with a diode-connected twin above the cascode replica
   to take back its VGS, needs VCN plus a low-VT VGS of about 0.64 V (body
   effect included) plus the PMOS source's saturation voltage below VDD. At
   ss, −40 °C and 1.62 V that left the source 29 to 35 mV of VDS against
   73 mV of saturation voltage, so R_C's current fell from 0.9 to 0.5 µA and
   the sinks kept 27 mV of saturation margin; the binary segment then
   weighed 1.5 % more than an MSB unit (DNL 0.22 LSB). VCN is again the
   replica diode over R_C, which leaves the sinks 154 mV at that corner.

Start of the DAC's gate lines
   VGN carries about 40 pF of sink gates and was charged by the replicas'
   3.6 µA, so after EN I1 came within 1 % of its final value only 7.35 µs
   later at tt (``tdac_start``, code 355). A follower from VDD with its gate
   on the replica's drain charged VGN in tens of ns, but it can only push: its
   1.25 µA bias was the only pull-down, VGN overshot by 0.1 to 0.2 V and
   relaxed into a slow oscillation.

   tdacref now starts in two timed phases. In phase 1, 0.12 to 0.17 µs after
   EN, a 30 µA NBIAS copy beside R_D's current boosts the PMOS mirror about
   nine times, so the feeds charge VGN on about 250 µA and VCN to about 1.5 V.
   In phase 2, up to 0.95 to 1.5 µs after EN, 28 more replica units on their
   own mirror units (VGB) and twelve more cascode replicas over one R_C strip
   (VCB) join VGN and VCN at the replicas' own density, so the levels are the
   final ones and VGN settles eight times faster. The boost nodes then part
   from VGN and VCN at their own levels, which steps I1 by at most 0.25 %, the
   boost feeds' gates part from PDIODE, and 0.13 to 0.2 µs later the feeds are
   cut. Cutting the feeds in their drains while their gates were still on
   PDIODE kicked PDIODE by 30 mV and VGN by 6 mV, and switch transistors in
   the feeds' drains near 1 V starved VCB at 1.62 V; both are gone from the
   circuit. A 4 µm switch between VGB and VGN left VGB 0.1 V ahead of VGN at
   the end of phase 1, and the switch is now 16 µm wide. The start path adds
   2984 µm² of gate area (2960 µm² of it in the boost units), 2000 µm² of MIM
   and one R_C strip, and draws about 72 pC more than the steady current per
   start at tt, with a peak of 346 µA.

   I1 now settles 0.69 µs after EN at tt, 0.94 µs at ss, 0.88 µs at ff,
   1.15 µs at ss and 125 °C and 0.80 µs at ff and −40 °C, against the row's
   0.5 µs. Three effects remain. With VGN and VCN stepped to their final
   values at EN by ideal sources, I1 still needs 0.33 to 0.41 µs, because the
   DAC's current must first pull vtoi's mirror input from about 1.5 V (where
   vtoi's own start pulse leaves it) to 0.8 V. In phase 2 VGN settles on about
   0.1 µs, 0.2 µs at ss and 125 °C, so the −70 to +30 mV by which phase 1
   misses VGN's level (short at ff, over at ss) takes most of a microsecond.
   While the DAC's current comes up, the gate charge of its cascodes drags VCN
   by tens of millivolts, and VGN's level follows VCN. The row stays in
   signoff/pending.

Ringing in the start bench
   With the trapezoidal rule the current of the bench's ideal source at X
   alternated by 0.4 % of I1 from one time point to the next for the whole
   record at ff and −40 °C, so the post read a start that never settled.
   ``tdac_start`` now integrates with Gear, which removes the ringing and
   leaves the mean of I1 unchanged. The start times at the other corners
   moved by 0.01 µs or less, and by 0.11 µs at ss and 125 °C, where the
   ringing had kept samples outside the 1 % band.

Tuning DAC in the whole IP
--------------------------

These notes come from placing tdacref, tdac and fdac in the top and running
DAC mode in ngspice with fdac in Icarus through d_cosim.

Code ports of the modulator stayed still
   fdac's 69 outputs first left d_cosim as one 69-bit port. ngspice's Icarus
   shim then changed no output of a port wider than 32 bits, or stalled the
   run at 100 % of a core: a test wrapper with a 33-bit output port drove
   nothing, and one with a 64-bit port drove only its low half. The wrapper
   benches/fdac_cosim.sv now takes one 30-bit input port and gives the code
   through three output ports of at most 32 bits, which d_cosim maps in
   order, each MSB first.

First edge 4.2 µs after EN in DAC mode
   The first whole-IP run in DAC mode at tt, on tdacref without a start
   path, gave its first CLK edge 4.25 µs after EN at the 6 MHz word, and the
   periods then shortened from 300 to 177 ns over 2 µs while VGN charged on
   the replicas' current. That is R20 seen in the oscillator, and the start
   path of the DAC's reference is built for it.

Two oscillators in one transient
   dac_off first held the IP with the DAC placed and a second oscillator on
   sources of its own in one deck. The two free-running oscillators share
   every time point, so each point cost both circuits and the points of both
   added up: the run at ff had taken 18 CPU-minutes and was still running
   when it was stopped, where the two runs apart take about 4.5 at tt. The
   bench is now a command, hingeramp/dac_off.py, that runs the two decks side
   by side.

Supply stepped inside one run
   The plan's cut for the supply bench, VDD stepped 1.62, 1.8 and 1.98 V
   inside one transient a temperature, reads wrong figures with this
   circuit. A 0.18 V step lifts the vtoi tap by about 0.23 mV through the
   input pair's wells at VDD and the capacitor from the tap to PBIAS, and
   the tap recovers with its own 10 to 15 µs time constant. The two halves
   of a 2 µs window agree within 0.015 % from 3 µs after the step, so every
   window passes the settling test, yet the frequency is still 0.148 % (ss,
   −40 °C) and 0.107 % (ff, 125 °C) from the separate 1.8 V run's, and the
   stepped run reads the supply shift as 0.30 % at ss, −40 °C against
   0.088 %. The supply bench keeps its three transients (doc/cpu_time.rst
   has the runs). The settling test cannot see a slow offset of the tap,
   which signoff/pending lists.

Disabled current with the DAC placed
   With tdac in the top the disabled current at ff read 1.65 µA against
   1 µA: the 134 inverters of the units' driver pairs, at l = 0.15 and 0.18,
   leaked about 0.72 µA with EN low. At l = 0.5 the IP reads 0.94 µA at ff
   (``disabled``), against 0.91 µA without the DAC. fdac's standard cells are
   not in this figure: at the kit's ff Liberty (100 °C, 1.95 V) they leak
   about 7.2 µA, which signoff/pending lists.

Whole-IP runs three times as dense in time points
   The first DAC-mode runs took 35,907 time points for 4.6 µs at tt, against
   about 2,950 a microsecond in osc6, and twice as many points a reversal:
   ngspice cuts trtol from 7 to 1 wherever an XSPICE device sits. The DAC
   benches set ``xtrtol`` to 7, the integration of every other bench, and
   the same run took 18,745 points.
