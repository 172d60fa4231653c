# Design failures

Each entry says what was seen, why, and what changed. Runs are hand runs of the loop at tt unless
a bench is named.

## Loop with MNz at its ZTC point is nearly scale-free

MNz sized at its ZTC density (30/1 at 409 uA, or 6.4/8 at 10 uA) with MR gated from a long NMOS
diode on a loop copy gave a Widlar current that tracked the ZTC current at almost a fixed ratio
from 1 to 29 uA: an open-loop sweep measured dln(Iw)/dln(Iz) = 0.95 to 0.98, so T0 was close to 1
and the gain margin under 0.5 dB. With MNz in strong inversion, v1 moves by Vov/2 per neper of
current, and MNg's gate level does the same, so the triode conductance follows the loop current.
The fix was to run MNz in weak inversion (30/1 at 10 uA), where v1 moves by only n Ut per neper,
and to balance the crossing's temperature slope with the Widlar branch instead of the ZTC point.
The stab bench now measures 8.0 to 9.1 dB.

## PMOS diode as MR's gate level leaves a steep current

A wide PMOS diode to vss on a loop copy, as a level that barely follows the loop current, gave
T0 = 0.45 to 0.55, but its |Vgs| falls by about 2.2 mV/K and the loop current fell from 16.6 uA at
-40 C to 6.3 uA at 85 C. A correction device gated by v1 could not undo it: L from 0.5 to 16 um
all gave 5000 to 6000 ppm/C, because any NMOS at v1 mirrors MNz. The short NMOS diode MNg
(0.65/0.5, near its own ZTC point at 10 uA, so vg falls only 0.17 mV/K) was kept instead.

## Injector stayed on

With one 0.42/8 pull-up the sense node sat at 0.6 V at tt: the pull-up outran the 1 uA sense
device, the injector kept pulling vbp and the outputs came out 40 % high (14 uA). Three 0.42/8
pull-ups in series and a 3 uA sense device (9/1) fixed it; the op bench reads the injector at
femtoamperes after start.

## Pull-up at L = 20 um fails the model check at ss

pfet_01v8 at W = 0.42, L = 20 stopped ngspice at ss with "Pclm is not positive" (BSIM parameter
check of its bin). The pull-up is three L = 8 devices in series.

## Supply sensitivity 15 %/V

The psens bench read 15.2 %/V at tt. The loop current moved 9.4 %/V, mostly from the Widlar
device's drain, which sits on vbp and follows the supply, and the iref sink added 6 %/V through
its own drain, which follows the distribution mirror's diode. Both now have a wide NMOS cascode
gated from vg (vss-referenced, flat): the loop moves 1.05 %/V and the bench reads 1.3 to 3.0 %/V
across the three corners. At ss 1.62 V the iref cascode runs in triode, where it costs nothing.

## Output noise 26 pA/rtHz (closed by the filtered gate line)

The noise bench reads 26.2 pA/rtHz at 100 kHz at tt. A device breakdown from .noise at 100 kHz
put 20.9 pA on MNg's flicker noise, then 8.9 on MPb, 7.6 on MR and 7.6 on MNz; the loop multiplies
them by 1/(1 - T0).

- Attempt 1: MNg at 10 and 100 times its area at the same W/L (1.3/1, 2.6/2, 6.5/5), then MR's
  width re-tuned. Its threshold changes with L, so the crossing moved: the output fell to 1.9 uA
  or ran to 35 to 60 uA, and between those the current was steep in MR's width (a factor of 18
  for a factor of 2), with a second low state near 1.8 uA.
- Attempt 2: a random search of 55 closed-loop candidates (MNg, MR, MNz, MNw and corr sizes).
  None landed near 10 uA with both low noise and low drift.

- Attempt 3: every loop branch at twice its current with the same densities (MPb, MNw, MR,
  MNwc, MPg, MNg, MPz, MNz doubled in width), and the correction device sinking iref directly
  through its cascode instead of folding through a PMOS mirror and a second NMOS mirror. The noise
  fell to 19.0 pA/rtHz, the supply current rose to 141 uA and the drift at tt grew to 1537 ppm/C,
  so it was not kept. A second doubling would pass the 150 uA supply limit.

Weak-inversion devices carry the full shot-like noise 2qI, and the loop needs MNz and MNw in weak
inversion for its gain margin, so about six loop devices at 10 to 20 uA already give 5 to 8 pA at
the output before any flicker noise. The row stays in signoff/pending. A way out that keeps the
loop as it is would be to filter v1 at MNc's gate (a long triode device and a MOS capacitor, a
pole near 2 kHz), shorted by a switch for the first microsecond after each wake; that changes the
architecture and needs its own review first. The next step is to budget noise and current together for each
pair (larger MNg, MPb, MR and MNz at the same current densities) and to re-fit the crossing.

The filtered gate line of the distribution mirror (below) closed it: the noise bench reads
1.99 pA/rtHz at tt (`signoff sim signoff/bowti.toml noise --corner tt`, schematic netlists).

## A bypass opened by a one-shot froze the loop's error

A settling delay started by the enable edge opened the bypass while the loop was still 3 % off
after a start from the forced vdd state at ff_hot: gp then carried that error for the chain's
time constant. The delay's timer was charged by a copy of the diode's current, which overshoots
to about three times its value early in that start, so the delay ran out early. The fix is the
window of bowti_settle (the delay restarts whenever the output current leaves the window) and a
delay capacitor large enough for the overshooting start (PMOS 8/8): every start at ff_hot now ends
within 0.3 % of the DC current by 5 us (startup bench, ff_hot).

## The first window was too slow

With 0.25 uA window copies the hi node took 1.5 us to swing, longer than the delay it was meant
to restart. The copies are now 1 uA (3/5 PMOS, 3/6 NMOS).

## Opening the bypass stepped the outputs by -0.9 %

The delay's timer first hung on gp and the bypass switches were 1/0.15: opening the bypass
injected charge into the chain and the timer's copy loaded gp, a -0.9 % step that the chain then
held. The timer now takes its copy from iref, the switches are 0.42/0.15, and fast falls through
a current-starved pull-down (about 0.2 us), which leaves about +0.25 % (wake against the DC
current at tt).

## A 0.42/20 chain device fails the model check at ss

nfet_01v8 at L = 20 stopped ngspice at ss with a BSIM parameter check, like the PMOS pull-up
above. The chain uses 24 devices of 0.42/16.

## A MIM capacitor for the settling delay

The first delay capacitor was the kit's MIM capacitor, a device the macro may not use (nfet_01v8
and pfet_01v8 only). It is now a PMOS 8/8 in accumulation, its n-well held at vss.

## Output mirror headroom 30 mV at ss_cold

The output cascodes (14/1) took so much |Vgs| that the mirror devices kept 30 mV at ss, 1.62 V,
-40 C, while vcp already sat at 0.1 V. The cascodes are now 40/0.5: the output stack's headroom is
0.186 V at tt (probes bench).


## Supply rejection at 1 MHz stays near 24 dB (stretch row, open)

The psrr bench reads 24.1 dB at tt with the filter (`signoff sim signoff/bowti.toml psrr --corner
tt`), against 40. An AC probe of the same deck put gp's ripple at 7.5 mV/V against vdd, which with
the output device's 100 uS gives about 7.5 %/V. Holding gp to vdd with an ideal 1 nF gave 33.5 dB,
holding gp and vcp 38.7 dB: what is left then is the output cascode's drain junction to its
n-well (the well is vdd), which sets a floor below 40 dB at tt with 40/0.5 cascodes. Recorded
attempts, each on a copy of the psrr deck at tt:

- Attempt 1: a PMOS capacitor from vcp to vdd: no gain while gp moves (earlier build).
- Attempt 2: the filter capacitor doubled (MPcap 40/10): 26.1 dB, for about 1.3 pF more to slew.
- Attempt 3: a PMOS capacitor (10/10) from the last chain node to vdd: 29.5 dB; three such
  capacitors along the chain gave 28.0 dB.

None reaches 40 dB, and the ideal bound with gp and vcp held is 38.7 dB, so the row stays in
signoff/pending with the kept design's figure. Reaching it needs an output stage with less drain
capacitance to its well (narrower cascodes, which the headroom at ss, 1.62 V holds back) and gp
referred to vdd more firmly than its chain allows.

## A long MR or a long vbp mirror moves the drift

Enlarging MR and the vbp mirror at the same W/L by a longer L (MR 2.76/8, or MPb 30/3 with its
copies at L = 3) took the drift at tt from 153 to 1570 and 415 ppm/C: the kit bins threshold and
its temperature slope by L, so the crossing's balance moved with the device. Series-parallel arrays
of the existing units (MR 2 x 2 of its 4 um unit, MPb, MPz, MPg and the Sooch copy MPssc 2 x 2 of
their 1 um units) keep each unit's threshold, and the drift stayed within reach of the old figure.

## A single copy device does not match a series array

With MPb drawn as a 3 x 3 array, the Sooch copy MPssc left as one 42/2 device carried 3.5 uA
instead of 5, which raised vcp and took the output device's headroom to -0.01 V at tt. Every copy
of MPb is now the same array of the same unit (MPssc 2 x 2 of 21/1).

## A 3 x 3 vbp mirror made the wake 2.4 us

MPb, MPz, MPg and MPssc as 3 x 3 arrays cut the spread to 4.8 % (50 samples, ss, 1.62 V, -40 C),
but put about 1000 um2 of PMOS gate on vbp, nine times the old load: after the start-up overshoot
(46 uA at 0.2 us) the loop settled with a 0.4 us time constant and the wake bench read 2.35 us at
tt, over the 2 us row. 2 x 2 arrays give 1.25 to 1.51 us at the three corners and 5.4 % spread.

## Absolute spread 5.4 % to 6.1 %, target 5 % (open)

The spread is set by the vbp mirror's ratio: a threshold shift on MPb moves the loop current by
43 %/V at ss, -40 C, through MPz's ratio and MPg's copy. Attempts, each re-centred at tt:

- Attempt 1: MNg 4 x 4 of its unit alone: 13.6 % to 10.3 %.
- Attempt 2: MNg 4 x 4, MR and MNz 2 x 2, the vbp mirror 3 x 3: 4.8 %, but the wake failed (above).
- Attempt 3: the vbp mirror 2 x 2: 5.4 % (9.6 to 12.4 uA over 50 samples), wake 1.25 to 1.51 us.

What remains, by sensitivity times Pelgrom sigma at ss, -40 C: MPb about 4 %, MNg 2 %, the
correction stage's PMOS mirror MPcd/MPcm 2 %, MNz 1 %. A bigger MNg array moved the drift's tilt
(6 x 6 gave 148 ppm/C at tt before a re-fit). The next step is the correction mirror as arrays and
a wake that does not overshoot, so the vbp mirror can grow again.

With the filtered line, the wider output cascodes and the wider Sooch diode in place, `make mc`
(200 samples at ss, 1.62 V, -40 C, schematic netlists) reads 6.1 % for each sample's average
output; every sample stays within 9.5 to 12.5 uA.

## The Sooch sink's headroom costs the output device's

The Sooch sink MNsk works at vds = vcp, 0.095 V at ss, 1.62 V, -40 C, for 0.05 V of headroom. A
wider Sooch diode (MPs 4.5/4 for 3/4) raises vcp and gives the sink 0.114 V (0.186 V at 85 C), but
every PMOS mirror device under a cascode at vcp loses the same: the output device went from 0.024
to -0.028 V (-0.008 V at 85 C). The change waits for the distribution mirror's own fix (R16: a
cascode with less |Vgs|), which must then cover about 50 mV more; MPs stays 3/4 meanwhile.

Fixed together: the output cascodes went from 40/0.5 to 80/0.5 and MPs to 4.5/4. The probes read
0.106 V for the output stack and 0.114 V for the Sooch sink at ss, 1.62 V, -40 C, and 0.177 and
0.186 V at 85 C (`signoff sim signoff/bowti_probes.toml probes --corner ss_cold`, `ss_hot`).

## Distribution mirror layout: shared guard-ring sides

The first drawing let the mirror row and MPcap, and the chain and its bypass column, share one
side of their generated guard rings. Magic's full rules refused it (8 and 4 errors: a layer may
not abut or partly overlap between subcells where the two rings differ in height). The rings now
stand apart, 1.0 um and 0.5 um, and short metal1 bars join the p-tap rings of the chain, the
bypass column and MNb_gp.

## Distribution mirror layout: via pads in the bypass column

The bypass switches (0.42/0.15) have their two contacts 0.44 um apart. Via1 pads with metal2
0.32 um wide in both directions left 0.12 um between them (met2.2, 48 errors). The pads there
are now 0.26 um wide across the pair and 0.32 um along the contact.

## Distribution mirror layout: a rerun painted over the last one

Running the script a second time in build/mag loaded the cell the first run had saved and
painted the new wires over it, so a fixed error still showed. The script now deletes its own
.mag before loading, and `make layout` rebuilds from the script alone.

## Distribution mirror layout: nets joined only through the well

The first LVS run refused devices whose source or drain reached the rest of its net only through
the n-well or the substrate: MPcap's and the sleep switches' vdd contacts tied only to their own
guard rings, and the output sleep switches' vss sources tied only to theirs. MPcap's and MPs_gp's
rings now join the mirror's vdd line in metal2, MPs_vpm's and MPs_vcp's rings drop to it in metal1,
and a metal3 vss line runs from the sleep switches round the right of the cell to the chain's ring.

## Distribution mirror leaf bench: the bypass's injection and a fixed vcp

The first leaf bench read the outputs 0.72 % (extracted) and 0.52 % (schematic) above the diode
at tt, and 0.86 % below it at ss_cold, against a 0.4 % row. Two causes. The run lasted 30 us and
read its last 5 us: opening the bypass injects charge onto gp, which the chain (about 14 MOhm on
about 5 pF) bleeds back with a time constant near 70 us, so the read was 0.85 % at 20 us and
0.11 % once settled; the run now lasts 400 us. And vcp was held at tt's 0.34 V at every corner:
at ss_cold, 1.62 V, that starved the cascodes (0.88 % low with the bypass still closed). vcp now
comes from the corner, at the running value the macro's op bench reads (0.10 V at ss_cold,
0.59 V at ff_hot). The leaf row reads 0.11, 0.02 and 0.29 % at tt, ss_cold and ff_hot.

## Distribution mirror layout: gp's extracted capacitance to vss (open)

gp runs inside the mirror's n-well over the output gates' contacts, on to MPcap and MPs_gp in the
same well; only about 11 um of metal2 (to MNr_gp and MNb_gp) and those two drains lie over the
substrate. Extraction still gives gp 11.1 fF to vss against 52 fF of wiring to vdd, and the
output and capacitor gates add about 5 pF to vdd: 0.2 %, above the 0.1 % aim. Most of it is
Magic's fringe model, which sends part of every edge's fringe to the substrate even over an
n-well: a lone 10 um metal2 line wholly over n-well extracted 170 aF to the substrate and 652 aF
to the well, and each 7.5/5 finger's gate, contact and via gave about 0.1 to 0.4 fF. Shortening
gp's line cannot remove the fingers' share; a vdd shield under the gate contacts would need
the contacts moved off metal1.

## ZTC level layout: MPg's units split into 20.5 um fingers

The first drawing made each 41/1 unit of MPg two fingers of 20.5/1, for a squarer block. The
model's current is not proportional to W there: two 20.5/1 fingers carry 2.0 % more than one 41/1
at the loop's vbp (0.733 V, tt), so the drawn copy no longer matched MPb (41/1 units) and the
macro's output read 10.07 uA against 9.83 uA with 41/1 fingers. MPg is now one 41/1 finger a unit,
and MPb's layout must use the same finger.

## ZTC level layout: a gate left off its line, a port label on the wrong shape

The first LVS run found four PMOS in the layout against three: the vbp bar stopped one finger short
and left MPg's last active gate floating. The next found vdd and vbp shorted: the vbp label's box
lay over a dummy's vdd strap, and Magic put the label on that strap. The bar now spans every active
pad and each label sits inside its own shape.

## ZTC level extracted: MNg's source resistance from the model's default (open)

With the drawn leaf in the macro, vg sits 2.2 mV below the schematic's at the same current, and at
tt the output reads 9.83 uA against 9.99 uA, the drift 123 against 106 ppm/C (the 600 ppm/C row
holds; the 100 ppm/C stretch row at tt was already missed at 106). Magic writes no nrd/nrs, so each
drawn device takes the model's default of 0.14/W squares where the xschem symbol writes 0.29/W;
with the model's rsh of 89.1/W + 443.5 ohm/sq that is 158 ohm less on each side of each 0.57 um
unit. The schematic netlist with nrd/nrs removed gives the extracted vg to 0.02 mV. No drawing
carries nrd/nrs: re-centring the loop on the extracted leaf is a circuit change, not made here.

## Correction stage layout: the generator's top corners

With metal1 on all three of a ring's sides (viagl, viagr and viagt at 100 %), the kit's generator
drew its own top corners with short mcon and metal1 slivers: a lone 10 x 10/1 PMOS row failed
mcon.1, mcon.2 and met1.1 (4 errors; the 5/8 NMOS row likewise). The rows whose sources climb to
the ring's top side keep their side metal at 90 %, and the dummy fingers' gate bars run up the
sides to meet it; a first try that stopped them 1 um up left the tall MNc ring's left dummy gate
floating (LVS: one net more in the layout).

## Correction stage layout: narrow fingers move the sink's current

MNc drawn as 8 fingers of 13/8 sank 1.15 % less than the schematic's single 104/8 at tt in the leaf
bench (the schematic leaf matched the running macro to 0.01 %): the model's narrow-width terms
raise each finger's threshold, and MNc sets the current directly, gated by v1 near weak inversion.
A sweep of MNc alone gave -1.1 % (13/8), -0.5 % (26/8) and -0.2 % (52/8) against 104/8 at tt, and
-2.1, -0.9 and -0.3 % at ss_cold; 52/8 fingers with end dummies exceed the generator's tap
distance. MNc is now 4 fingers of 26/8: the leaf row reads 0.52, 0.95 and 0.15 % at tt, ss_cold
and ff_hot. The matched pairs keep narrow fingers, where the ratio cancels the shift.

## Loop layout: MPz's unit split into fingers ran the loop 6 % high

The first drawing split each 41/1 unit of MPz into four fingers of 10.25, so that MPb's and MPz's
fingers nearly matched. The leaf bench (`signoff sim signoff/bowti_widlar.toml leaf --corner tt`)
then read the loop's supply current 6.4 % above its value in the macro, against a 1 % row. The
kit's models are not width-invariant: a probe of the schematic with only MPz refingered gave
+6.2 %, MNz as 15 um fingers +0.16 % and MNw as 16.3 um fingers -0.25 %. Each MPz unit is now one
41 um finger, as the schematic has it; the row reads +0.17 % (tt), +0.28 % (ss_cold) and +0.30 %
(ff_hot) on the extracted leaf.

## Cascode bias layout: three metal3 columns side by side slowed the wake

The first drawing ran the columns of sen, vbp and enb up between the rows at a 0.8 um pitch. The
extraction coupled enb to vbp by 3.1 fF, sen to vbp by 3.6 fF and enb to sen by 1.4 fF, and the
macro's wake at tt (`signoff sim signoff/bowti.toml wake --corner tt`) went from 1.438 us (leaf as
schematic) to 1.483 us, t_open from 2.06 to 2.11 us; deleting those three capacitors from the
extracted netlist gave back 23 ns of the 45. The columns now stand 1.8 um apart (vbp at 19.3, enb at
21.1): 1.7 and 2.1 fF, wake 1.477 us, t_open 2.10 us. Both rows were met throughout.

## Two macro runs at once fell back to a wrong netlist

`signoff sim signoff/bowti.toml drift` and `... startup`, started together with two other benches of
the same configuration, named bowti_widlar as schematic although its layout key was set, and read
9.85 uA at tt where the schematic reads 9.97 and the extracted leaf 10.05 (drift 108 ppm/C against
106 and 96). Both runs extract the drawn leaves into the same build folder. Run one bench of a
configuration with drawn leaves at a time: rerun alone, both named the leaf extracted and read
10.05 and 10.06 uA.

## The bypass opens early after a start from every net at vdd, at ff, 1.62 V, 85 C (open)

`make crossings`: in the start-up bench's run from every internal net at vdd, the loop overshoots
to 3.6 times its current (32 uA at 0.15 us) and decays with a time constant near 0.25 us. The
settle window compares a copy of the output current with a copy of the diode's current taken
through a 0.15 us lag; at three times the current the diode's overdrive is large, so the lag's
voltage shows only about 7 % in current and the window lets the delay start at 0.3 us. The
delay's timer is charged by a copy of the same current and ran out at 1.2 us, with the loop 4 %
high; the chain then holds that error for tens of microseconds. Fixes that would hold: a longer
lag (with a shorter delay, so t_open stays under 2.5 us), or a timer current that does not follow
the loop's overshoot. One attempt recorded: a lag capacitor three times larger (MPlag 9/5) with a
shorter delay (MPct 6/6) still gave started = 0 at ff, 1.62 V, 85 C, and the wake at ff_hot then
opened with the loop still off (18 us to settle within 1 %); reverted. Two more attempts, each run
at ff_hot and at the crossings (`signoff sim crossings/bowti_crossings.toml wake --corner C`):

- MPlag 9/5 with the delay at 7/7: the start from vdd at ff, 1.62 V, 85 C passed, t_open 1.96 us at
  tt and 2.10 at ff_hot, but at ff, 1.62 V, 85 C the normal wake opened at 1.90 us with the loop
  still 1 % high (9.2 us to settle within 1 %) and the brownout likewise (12.4 us).
- The lag's resistance doubled (two 0.42/16 in series) with MPlag 9/5 and the delay at 5/5: at
  sf, 1.62 V, -40 C the wake opened at 1.75 us and froze an error (18 us to settle).

The loop settles with a time constant from about 0.23 us (tt) to 0.29 us (ff, 1.62 V, 85 C) and
more at sf, 1.62 V, -40 C, while t_open must stay under 2.5 us: a fixed delay cannot serve every
corner and every start, and the window's lag does not track the loop closely enough. The kept
design (MPlag 3/5, MPct 8/8) meets the specification's three corners; the crossing misses stay
open in signoff/pending.

## The window's low side entered at -5.5 %

The first window entered only above 0.945 of the diode's current (the low comparator's sink was
0.875 plus its 0.07 hysteresis leg), so under mismatch at sf, 1.62 V, -40 C, 6 of 100 samples
never entered it and ended with the bypass closed. MNl is now 2.41/6 (0.805): the window enters
between -12.5 % and +12.5 % and leaves beyond about +-19.5 %; all 100 samples open.

## The planted fault went uncaught once its leaf was drawn

The planted fault narrowed the start-up sense device MNsen in bowti_casbias's schematic. Once the
leaf was drawn, the macro's benches simulated its extraction, so the patched schematic no longer
reached any bench and the fault check failed (`signoff run signoff/bowti.toml`: no item of
spec:iout_typical went from pass to fail). A missing via on MNsen's drain in the layout script
instead stopped the loop outright (71 uA), which the benches' guard reports as no figure rather
than a failed row. The fault is now a via left out of the MNg array in mag/bowti_ztc.tcl: the
output reads 12.9 uA at tt and iout_typical fails.

## The drawn settle leaf opens the bypass late (t_open 2.52 us at tt, 2.66 us at ff_hot; now 2.27 and 2.35)

With bowti_settle drawn (two rows of single devices in their own rings and a 26-track metal3 channel
between them, 150 um long), the macro's wake bench reads t_open 2.52 us at tt and 2.66 us at ff_hot
against 1.90 and 1.99 us on the schematic; the row allows 2.5 us. The leaf bench shows where: the
window is entered 0.24 us later (0.45 to 0.69 us after the wake at tt) and the delay after it is
0.22 us longer (1.53 to 1.76 us). The channel's tracks add 15 to 30 fF to every slow node: hi and lo
(each set by about 0.1 uA against a few fF of gates), fast (falls on the 0.42/6 starved sink), tim,
nd and ird. Moving the hysteresis legs beside the window's sinks and spreading the tracks changed
the figures by under 0.03 us.

Second drawing (partly fixed): the devices now stand in signal order with each PMOS group over its
NMOS partners, nets that do not meet share a track end to end (13 tracks instead of 26, so every
stub is half as long), the slow nets have no neighbour beside them over their length, and the
supplies reach the channel once each, where the other row needs them. The leaf is 153 x 25 um
(3858 um2; 33.5 um high before). Wire capacitance per node (fF, before -> after): hi 23.5 -> 10.5,
lo 24.3 -> 9.7, fast 14.3 -> 7.3, nd 45.1 -> 37.4, tim 27.4 -> 15.4, ird 29.8 -> 16.1. Most of what
is left is the devices' own gate pads beside their rings (nd 25 fF and tim 9 fF to vss). The
macro's wake bench with this extraction reads t_open 2.27 us at tt and 2.35 us at ff_hot, against
2.06 and 2.18 with the leaf's schematic and the other leaves drawn: under the 2.5 us row, but above
the 2.3 us kept as margin at ff_hot. At ff_hot, removing every wire capacitance of the leaf gives
2.23 us, removing only tim's and ird's 2.25, only hi's and lo's 2.33: tim and ird now carry most
of the delay. Not fixed yet: the logic nets (inw, enb, lob, fastb, ena, tp) still run across the
whole leaf and hold the channel at 13 tracks; a timer block with MPct, MPt and MPts together, and
the lag (MNlag, MPlag, MPrz) under MPd, would shorten tim and ird. The circuit is unchanged. The
macro now runs this drawing (signoff/bowti.toml: t_open 2.27 us at tt, 2.28 at ss_cold, 2.35 at
ff_hot, every other row as before); its own configuration signs it off alone (settle_delay 1.57
us at tt, 1.47 at ss_cold, 1.70 at ff_hot).

## One drift point settled on a wrong state with the drawn settle leaf

With every leaf drawn, the drift bench at tt read 399 to 526 ppm/C: at 50 C alone the four outputs
disagreed by 1.5 % (10.15 to 10.30 uA against a smooth 9.76), an operating point that ngspice
reached only by its transient fallback (signoff noted it). The sweep now allows 500 Newton
iterations a point (`.option itl1=500 itl2=500`, also in psens): the same run reads 123.0 ppm/C
and the outputs agree to 1e-10 at every point.

## Top layout: first DRC and LVS runs

The first build of mag/bowti.tcl had 2 DRC errors (met1.2): the via pad on bowti_corr's vdd bar
stood 0.065 um from a finger strip that stops short of the bar; the stack now sits on a strip that
joins the bar. The first LVS found gp's and iref's devices on vdd and the mirror's well as a net of
its own, from three slips: the metal3 plate under gp was drawn as a path, which runs on by half its
width past each end, so it touched gp's track in bowti_settle and the mirror's iref line (it is now
a rectangle, 0.43 um clear of both); the mirror's vdd line ends at x = 117.8 and the stack for the
vdd strap stood at x = 140 on nothing (it now lands on the capacitor's vdd line at y = 9.5); and
vbp landed on bowti_casbias's sen column, 1.8 um left of its vbp column (the column is at the vbp
label's offset, 19.3 um).

## Top's LVS reference: the leaves' subcircuits

With the top alone in [library] and spice/bowti.spice as its schematic, `signoff extract` stopped:
"the schematic of bowti has no .subckt bowti_enbuf, which bowti uses". signoff takes a cell's
subcircuits from its own file, the other listed cells or the kit, so signoff/bowti_top.toml lists
the seven leaves with their xschem netlists and gives the top its schematic in a [[cell]] of its
own. Each leaf is then checked there again (about 20 s of the 40 s run).

## Top layout: every build rebuilt the top

The shared closing check ends in `writeall force`, which wrote every leaf and device cell again
after the top: the leaves were then newer than build/mag/bowti.mag, `make layout` rebuilt the top
each time, and the top's run rewrote files that other scripts make. The top now marks every other
cell read-only before the check; Magic prints "cannot be written" for each and writes the top alone.

## Top layout: gp's wire to bowti_settle adds capacitance to vss

gp leaves the mirror for bowti_settle on 45 um of metal4 across the free corner, over substrate.
Over a 1 um metal3 strip on vdd, extraction gave gp 3.1 fF more to vss than the two leaves alone
(16.0 fF against 12.9). A lone copy of the wire showed why: Magic sends part of each metal4 edge's
fringe to the substrate unless the shield reaches its 8 um fringe halo beside the edge (no shield
3.7 fF, 3 um 3.1, 8 um 2.4, 16 um 1.8; an n-well strip in place of the shield did no better). The
plate is now 16 um wide: the top adds 1.4 fF to vss (gp 14.3 fF to vss, 66 fF of wiring to vdd,
`signoff extract signoff/bowti_top.toml bowti`). It is part of the open gp budget above.

## Top layout: t_open 46 ns later than with the wire estimates

`signoff sim signoff/bowti.toml wake --corner tt` on the first drawing of the top read t_open
2.316 us against 2.27 with the estimates (t_wake 1.472 us against 1.48). fast had no estimate, and
the top added 6.3 fF to it: 61 um of metal4 from the top end of the bypass gates' line, about
6 ns a femtofarad. fast now leaves from the line's foot, nearest bowti_settle, and lands on the
near end of its track (36 um, 4.1 fF): t_open 2.303 us. The other 33 ns are not traced to one net;
every estimated net came out lighter than its estimate (vcp 22 fF against 50, v1 22 against 40).

## The stab bench's wire loads no longer matched the top

benches/stab.spice joined the leaves as spice/bowti.spice does, with the top's wire estimates line
for line, and tests/test_stab_netlist.py held the two equal. The estimates left the top (the drawn
top's extraction replaces them, and LVS refuses ideal elements), so three of its tests failed
("wire loads differ"). The stab bench cannot use the extracted top, which joins v1w to v1. It now
loads the seven inter-block nets with the top's extracted wiring, each net's added capacitance
lumped to vss (fF: vbp 13.8, v1 22.4, vg 13.6, vcp 22.4, iref 19.0, ena 43.6, enb 51.2), and the
test holds that the top carries no wire load and the stab bench loads exactly those nets.

## The model's macro decks could not find a leaf's inner net in the flat top

With the top drawn, signoff hands the model's command one flat extraction of bowti, where a net
inside a leaf is named INSTANCE_NET (xset_tim) in one build and by its own label (tim) or by its
position (net_103_645_107_975) in another: the running-state nodeset `v(xdut.xset.tim)` then failed
(".nodeset syntax error"), and the macro deck ran nothing. A first mend renamed each such nodeset
to whatever the flat top called the net; the start guesses on the top's own nets turned out to be
enough (without the one on tim, the macro's DC currents at tt agree to 1e-9 and the bypass stays
open at tt, ss_cold and ff_hot), so the runner now simply drops the nodesets inside leaves, and
the .noise deck checks that the macro reached its running state (fast low) before it takes the
spectrum.

## A planted fault that moved the top's wires

The first circuit fault for the model drew the correction device MNc at L = 6 instead of 8 (in the
schematic and in mag/bowti_corr.tcl, with the strip positions that follow). Both leaves passed DRC
and LVS, and the corr leaf bench sank 22 to 25 % more, as expected; the whole macro, though, ran at
73 uA, while the model, from the same leaves, gave 12.0 uA (err_pct 84 %). The shorter MNc made
bowti_corr narrower, its pins moved under the top's hand-placed wires, and the top (not compared by
LVS in signoff/bowti.toml, only in signoff/bowti_top.toml) joined them elsewhere. A fault must be a
slip the whole macro carries as it would be drawn, so the planted one keeps the geometry: a finger
of MNc lost to a strip on the wrong net (tests/faults/mnc_finger.patch), 7.33 uA at tt with the
model agreeing within 0.07 %. The top's dependence on each leaf's outline stays: a leaf redrawn to
another size needs the top's script checked by `signoff run signoff/bowti_top.toml`.

## The model's first mismatch estimate agreed with the transistors by accident

The first `make model` gave sigma/mean 6.5 % against make mc's 6.1 %, yet the estimate did not
scale with the Pelgrom coefficients: 6.5 % at full size, 0.87 % at one tenth (a linear model gives
0.65 %). Two slips, nearly cancelling. The correction stage's table covered v1 only 4 mV either
side of the crossing, and the model held the current at the table's edge beyond it, while the loop
moves v1 by about 4 mV a sigma at ss_cold: the spread was flattened. And the pairs bench wrote its
arrays with m and no mult, where the kit scales a device's mismatch by 1/sqrt(w l mult): the m
copies shared one offset, so each array's coefficient came out sqrt(m) too large (MNg 13.8 mV um
instead of 6.9). The corr bench now sweeps v1 30 mV either side in 2 mV steps and an offset beyond
it fails the model; the pairs carry mult as xschem writes it. The estimate is now linear (5.93 %,
2.96 %, 0.59 % at one, one half and one tenth) and 5.93 % against 6.12 %.

## Transmit mode: the diode as one 30/5 device against 7.5/5 quarters

The first steered stage kept the input diode as one 30/5 device while every output became six 7.5/5
quarters. The kit bins its models by width, and a 30-wide device and a 7.5-wide one fall in
different bins, so the quarters did not copy the diode's current in the ratio the geometry gives.
Fix: the diode is four 7.5/5 fingers with four 2/0.25 cascodes, the quarters' own device, as it is
drawn.

## Transmit mode: the steering switches ate the output stack's margin

With minimum switches under the steered cascodes, the switch's drop added to the cascode's and the
mirror device's, and the output stack at ss_cold lost its margin at the top codes. Fix: the switch
pairs 2 (bit 0) and 4 (bit 1) wide at the minimum length; compliance at code 3 stays at 1.34 V at
ss_cold on the drawn leaf (`signoff run signoff/bowti_outmir.toml`), against the 1.1 V asked.

## The caps bench lost its operating voltages between analyses

The caps bench reads each output's operating voltage from its operating point and drives the output
there for the .ac runs. It first passed the op plot's vectors to alterparam after the gp analysis
had run, when the op plot's vectors were no longer the current plot's. Fix: the voltages are copied
into control variables right after the operating point, and each later alterparam reads those.

## The iref sink's stack cannot keep 0.1 V on two devices at ss_cold (open)

At ss, 1.62 V, -40 C the distribution mirror's diode leaves its sink 0.26 V (its |Vgs| is 1.36 V).
The probes bench first read only the sink MNo, and its 0.111 V stood for the stack while the
cascode MNoc sat in triode (Vds 10 mV; the review's R30). The probes now read MNo and MNoc. Two
devices, each 0.1 V over a Vdsat of about 0.046 V, need 0.29 V. Attempts, each with
`signoff sim signoff/bowti_probes.toml probes --corner ss_cold` and psens at ss_cold: (1) MNoc's
gate on a level vgo 0.26 V under vg (MNo 120/8, MNoc 200/1): MNo 0.054 V, MNoc 0.10 V; (2) no
cascode at all: MNo 0.19 V, but the locked supply sensitivity rises to 7.9 %/V (limit 4) and the
band's rejection falls to 26.8 dB; (3) vgo's diode sized so that both share the 0.26 V: 0.078 V
each; with the final sizes (MNo 60/4, MNoc 100/0.5, vgo's diode 1.1/1) 0.074 V on MNo and 0.080 V
on MNoc. The row stays unmet with its best figure. Lifting the node needs a lower |Vgs| for the
diode and every quarter (wider or shorter quarters, with their matching and gate area), the
margins step's.

## A start from every net at vdd opened the bypass 1.2 % off

With the core's supply-rejection sizes (iref sink and its diode 120/8, their cascodes 200/1, the
Sooch sink a 160/1 over 20/4 self-cascode), the startup bench's run from every net at vdd ended
at 10.009 uA against 9.887 from the zero-current state at tt (`signoff sim signoff/bowti.toml
startup --corner tt`, schematic leaves), more than the 1 % the runs must agree within. The settle
timer's current is a copy of iref, large while the loop overshoots, so the delay ended 1.2 us
after the start, while the new, larger bias nodes (about 1900 um2 of gate on vnd, 400 on vgo, 640
on the Sooch sink's gate) still moved the loop; the bypass froze gp about 4 mV off the diode and the
chain relaxes that over hundreds of microseconds. Smaller sinks alone (MNo and MNd 60/4 or 30/2), a
faster vgo (twice its current) or a smaller Sooch sink alone did not bring the runs within 1 %.
Fix: all three at once, gate areas cut to 240 um2 each for MNo and MNd (60/4), 50 for MNoc and
MNdc (100/0.5), 80 each for the Sooch sink and its diode (40/2): the runs end within 0.43 % at tt
and start at tt, ss_cold and ff_hot; t_open fell from 2.34 to 2.13 us at tt.

## The mismatch bench's operating points ran with the supply at 0 V

The mismatch bench takes the code-0, code-1 and code-3 currents of each sample from operating
points after its transient. Its supply and en sources were waveforms only, and an operating point
takes a waveform's value at time 0: the supply and en at 0 V, every output at 0 uA, so every sample
failed the code-1 guard at ss_cold and no ratio row had a figure. Fix: both sources carry DC values
(supply up, en high) for the operating points; the transient still starts from the waveforms.

## The mismatch bench's code operating points failed to converge in one sample

`make crossings` on the drawn macro: at sf, 1.62 V, -40 C, sample 8 of 100 started and held
7.05 uA at code 1 in its transient, but the operating points that followed (code 1, then 3, then 0,
each after a reset, from the receive bench's start guesses) failed gmin and source stepping at
codes 1 and 0, and ngspice left the last stepping state in the vectors: the outputs read 0 uA, the
guard called the sample not running, and both range rows had no figure. The same points cost about
half the bench's run time. Fix: the bench has no operating point; its transient goes on after the
code-1 segment and applies code 3, then code 0, each under hold with the control logic's sequence
at 8 MHz, and the post reads each code over the last 1 us of its 5 us segment, every output held
within 1 % over its last 2 us and the bypass open again. Sample 8 now gives 10.59 uA at code 3 and
5.27 uA at code 0, and a sample runs in about half the time. Read from the transient, the currents
sit about 0.3 % above the operating points' (the filter's slow residual after the bypass opens, the
same at every code): in sample 1 at sf_cold the ratios moved by 0.08 % at most.

## The model's pairs bench still drew the iref sink at its old size

`make model` on the transmit-mode revision listed MNd and MNo as 20/8: the pairs bench and the
model's geometry table kept the sink's size from before the core was resized for headroom, while
bowti_corr draws both 60/4. The estimate then took their mismatch from the wrong area (160 against
240 um2) and the wrong gm/I. Fix: both carry 60/4; the pairs bench and the report were run again.

## The planted MNc fault did not match its own LVS

The planted fault that loses a finger of MNc put one strip on xc and entered MNc as 78/8; the
layout then held a finger with source and drain on xc and its gate on v1, and a dummy from vss to
xc. netgen drops a device only when its gate, source and drain are all on one net, so the leaf's LVS
failed where the fault meant only the current to fall. Fix: the lost fingers are wired wholly onto
xc (strips 0 and 1 and their gates), so LVS drops them and the leaf matches MNc 78/8.

## Distribution mirror layout: one array device broke the latch-up rule

The 9-row mirror array drawn as one generator device (54 x 42 um) put p-diffusion more than 15 um
from an n-tap (LU.3). Fix: each row is its own device with its own ring, the rings shared between
rows.

## Distribution mirror layout: the first extraction joined gp, iref and vss

Two metal2 wires crossed: the bypass column's iref line crossed gp's line, and the bypass ring's vss
drop crossed the chain's iref line. Both were rerouted; the chain's bodies now extract on iref and
LVS matches, and with the ring's iref wire removed (a scratch check) the bodies become the p-well's
own net, not vss, so the isolated well is real in the extraction.

## The drawn settle leaf's hold delay is longer than the schematic's

hold_delay on the drawn leaf is 0.41 us at tt against 0.33 on the schematic (`signoff run
signoff/bowti_settle.toml`): the wiring on fast and on the hold timer's node adds about 10 fF each.
The row (0.2 to 0.6 us) holds; not changed.

## Supply rejection through the band misses 40 dB at tt and ss_cold (open)

psrr_band, the worst rejection from 10 to 300 kHz, must be 40 dB at every corner. Recorded
attempts (`signoff sim signoff/bowti.toml psrr --corner C` with the changed leaves from their
schematics):
1. The chain's bodies on iref and the output cascodes' junctions cut (R22, R35), iref's sink
   cascode still on vg: 39.8 dB at tt (300 kHz), 25.9 dB at ss_cold.
2. The iref sink's cascode on its own level vgo (120/8 under 200/1) and the Sooch sink a
   self-cascode: 39.97 dB at tt, 34.6 dB at ss_cold; but two stacks lost their 0.1 V headroom.
3. The Sooch sink one 80/4 device and vgo set so that MNo and MNoc share the headroom: 33.0 dB at
   ss_cold; without the iref sink's cascode at all, 26.8 dB (and the supply sensitivity 7.9 %/V).
4. The final sizes, smaller so the bias nodes settle within the loop (the start-up failure above):
   39.50 / 32.07 / 42.40 dB at tt / ss_cold / ff_hot (`--schematic`).
At tt the worst point is the band's top edge, 300 kHz, where the rejection has started to fall
with the output-side capacitance; at ss_cold the whole band sits near the core's own low-frequency
sensitivity (the supply sensitivity is 2.0 %/V there, 34 dB), which no filter change lifts: the
core's rejection at ss, -40 C is the margins step's. The row stays on signoff/pending with these
figures.

## The redrawn macro opened the bypass 2.81 us after the wake

With every leaf drawn for transmit mode and the top redrawn, the wake bench read t_open 2.81 us at
tt (`signoff sim signoff/bowti.toml wake --corner tt`, extracted top) against the 2.5 us row, and
2.12 us with the leaves' schematics. The drawn leaves gave 2.68 us with the hand-written top; the
top's wires added 0.12 us, most of it on fast (158 um, 17 fF, against 4.1 fF on the old top): the
redrawn mirror lets gp out only at its top and fast only at its foot, and gp may not cross vss, so
bowti_settle sits above the mirror and fast goes round it. Fix: the settle timer's current source
MPt 2.5/10 (was 1.5/10), so the window-entry delay is about 0.6 times as long: t_open 2.33 /
2.38 / 2.39 us at tt / ss_cold / ff_hot, wake 1.51 / 1.36 / 1.71 us, and every start-up run of
the startup bench within 1 % (extracted). A shorter fast route (the mirror bringing fast out at its
top) is left for a later drawing.

## Two planted faults broke the top's wires

With the top redrawn, the macro's run caught neither the MNc fault nor the settle fault: the MNc
patch split MNc's gate bar to free two fingers, the top's v1 stack then landed on the dead fingers'
bar (the macro died, and a dead macro gives no figure to fail), and the settle patch's ten-times
capacitor widened bowti_settle so the top's own DRC refused to build. A planted slip must keep the
leaf's outline and pins. Fix: the MNc fault ties strips 0 and 1 to xc by two vias and leaves the
gate bar whole (7.40 uA at tt); the settle fault narrows the timer's current source MPt to 0.42/10
(t_open 4.39 us at tt), a width inside its row.

## The settle timer set for the drawn macro opens early on the schematics (open)

MPt 2.5/10 brings the window's delay on the drawn macro to 2.33 to 2.39 us after the wake. On the
schematics, whose wiring is lighter, the same timer runs out at 1.69 to 1.75 us; since the restart
delay (below) the bypass opens there at 1.76 to 1.86 us, and the wake at ff_hot takes 1.60 us (1.88
before). The start from every net at vdd at tt starts with both delays timed out (its timer current
a copy of the overshooting iref) and opens the bypass 0.97 us after the start: that run ends 2.19 %
above the zero-current run (`signoff sim signoff/bowti.toml startup --corner tt --schematic`). The
drawn macro, which is what is signed off, starts at every corner. The fixed delay cannot sit far
from both the loop's settling and the 2.5 us row; a timer that follows the loop's own settling, or
a shorter fast wire on the top, is the margins step's.

## A low on en of 40 to 85 ns opened the bypass before the loop had settled

From the settled macro, a low on en that gets through the deglitch but is too short to sleep fully
left gp near its level, while the loop's nodes and iref went to their sleep rails within
nanoseconds. On the rising edge the loop restarted with its start-up overshoot, and gp followed
iref through the closed bypass. bowti_settle's window, which compares the output copy on gp with a
lagged copy of the same diode, was entered at once. After a full sleep the window is entered only
once gp has come down from vdd. The window's delay then opened the bypass during the loop's
restart tail.

The shortlow bench (lows of 40 to 100 ns, 12 us after the rising edge; row wake_short) read this on
the drawn macro (`signoff sim signoff/bowti.toml shortlow --corner tt,ss_cold,ff_hot`):

- tt: a 55 ns low opened the bypass 1.72 us after the edge, and the outputs stayed +1.2 % off 13 us
  later.
- ff_hot: a 40 ns low opened it at 1.81 us, with +2.05 % at 2 us and +1.68 % at 13 us.
- ss_cold: passed.

Attempts, on the schematics at the three corners (shortlow and wake):

1. A second delay from the wake edge on a copy of iref. The bypass opened after 1.87 us (short
   low) against 2.53 us (full wake). iref overshoots after a short low and is held up by gp's
   charge after a full sleep, so its copy times the two differently.
2. On a copy of the loop's vbp (0.42/5). It was consistent between short and full wakes, but its
   corners spread 1.5 to 1. A stack of 0.42/1 copies tracked the loop, but the start-up injector's
   pull on vbp advanced it by up to 0.86 us at ff_hot, and ff_hot failed.
3. On a copy of the Sooch diode's vcp (L 4, MPs's own length, or one 0.42/20). The pull is smaller.
   A capacitor to vdd lost its value near vdd - |Vtp| at ss_cold, so the capacitor went over an
   n-well at vss, as MPct's does.

Fix: the restart delay (MPte 0.42/20 on vcp into MPce, cleared by MNtez 2/0.15 whenever enb rises,
and an inverter). Its output edb holds the short delay's capacitor empty, in place of enb. After
every wake the short delay, and so the bypass, waits for it as well as for the window.

Its sizes were set on the drawn macro, where vcp's wiring takes much of the injector's pull and
the delay runs about 0.45 us longer than on the schematics:

- MPce 8/8 opened at 2.6 us at tt.
- MPce 8/6.3 with a PMOS twice the NMOS failed wake_short on the schematics at ff_hot (7.2 us).
- MPce 8/6.6 with a PMOS twice the NMOS put t_open at sf, 1.8 V, 27 C 3 ns over its row.
- MPce 8/6.6 with MPe1 1.26/0.5 (three times the NMOS) meets both.

A first route of vcp in the top ran beside holdi's jog. It kicked vcp in a mode change, and
mode_kept read 2.35 / 2.53 % at tt / ff_hot. MPte now sits in the PMOS row's gap beside the
mirror's vcp pin, and vcp crosses under the jogs in metal3: 1.47 / 1.95 %.

The leaf and the macro grow by 12.8 um (190.1 x 157.0 um): the rows had no room, and a separate
leaf would have added a block.

On the drawn macro every low now opens the bypass 2.20 to 2.35 us after the edge, and the outputs
are within 0.47 % 13 us later. wake_short reads 1.52 / 1.39 / 1.72 us at tt / ss_cold / ff_hot,
and t_open 2.34 / 2.43 / 2.36 us.

The startup bench now lists te (high, timed out) and edb (low) with the other internal nets. Its
runs from every net at vdd therefore start with the restart delay timed out. Those runs still
miss, as before, on the schematics at tt and at two crossings.

At the crossings (shortlow added to crossings/bowti_crossings.toml) the row is met at sf, fs and sf,
1.62 V, -40 C. At ff, 1.62 V, 85 C the delay runs out at 1.92 to 1.99 us, because its inverter's
threshold falls with the supply, while the loop restarts slowly. A 70 ns low then leaves the outputs
+1.02 % off. It stays listed: a longer delay takes t_open at sf, 1.8 V, 27 C over its row.

## The wake after a low on en of 55 to 150 ns missed at ff, 1.62 V, 85 C

signoff/bowti_wake_corners.toml runs the wake and shortlow benches at the twelve crossings of 1.62
and 1.98 V with -40 and 85 C at tt, ss and ff. On the drawn macro it read, at ff, 1.62 V, 85 C, a
wake of 8.09, 13.70, 7.46, 7.52 and 8.13 us after lows of 55, 70, 85, 100 and 150 ns: the bypass
opened 1.92 to 1.99 us after the rising edge with the outputs +1.1 to +1.3 % off, and the filter
held +0.9 to +1.0 % for more than 10 us. The other eleven crossings met the row (1.76 us at worst).

Cause: bowti_settle's restart delay ended when te, charged by MPte (a copy of vcp) on MPce 8/6.6,
reached the threshold of its inverter (MPe1 1.26/0.5 over MNe1 0.42/0.5), about 0.43 of the
supply: edb fell 1.32 us after the edge there, 1.48 us at ff_hot. The short delay and fast's fall
that follow edb are also proportional to the supply, 0.61 us against 0.77. With the bypass held
closed (hold = 1) the loop is within 0.3 % only 2.06 us after a 100 ns low at ff, 1.62 V, 85 C,
and 2.07 us at ff_hot, against 1.51 to 1.61 us at ss, -40 C: it restarts slowest with fast PMOS
and at 85 C (2.17 us at sf, 1.8 V, 27 C). At 1.98 V the loop's start-up pulls vcp almost to vss
for about 0.1 us, which gives te a head start; the inverter's rising threshold took that back and
more, so the delay ended earlier at low supply.

Attempts, on the extracted macro's netlist with the leaf's devices edited (the short lows at ff,
1.62 V, 85 C and ff_hot, the wake at tt, ss_cold and ff_hot):

1. MPce longer, 8/7.6 and 8/8.6: the opening at ff, 1.62 V, 85 C moved to 2.17 and 2.38 us and
   the wake met, but t_open went to 2.57 to 2.66 and 2.80 to 2.84 us at tt, ss_cold and ff_hot. A
   longer delay moves every corner alike.
2. MPte on iref in place of vcp: iref's copy comes up much later after a long sleep than after a
   short low, so t_open went to 2.80 us at ss_cold and 3.31 at ff_hot while the short low at ff,
   1.62 V, 85 C still opened at 2.06 us (MPte 0.42/12).
3. A sink from te on the Widlar loop's v1 (0.42/16): v1 carries the loop's current, so the sink
   is a copy that moves every corner by about 0.2 us (0.18 to 0.23).
4. MNe1 8/0.5 under MPe1 0.42/0.5, whose threshold rises only about 0.04 V from 1.62 to 1.98 V,
   and an NMOS inversion capacitor (8/13.5) in place of MPce, which takes charge only once te is
   past the NMOS threshold: the delay ends no earlier at low supply and lasts longest at fast
   process and 85 C. All twelve crossings met (1.79 us) with t_open 2.34 / 2.38 / 2.38 us, but at
   sf, 1.62 V, -40 C (slow NMOS, but fast PMOS, where the loop restarts slowly too) a 100 to 150 ns
   low opened the bypass at 2.06 us and the wake took 2.23 us, where it had met (1.81 us).

Fix: attempt 4 with part of the capacitance left fixed: MNce 8/9.4 (inversion) beside MPce 8/3.1
(over an n-well at vss, as before). On the drawn macro the twelve crossings meet the row (1.79 us
at worst, at ff, 1.62 V, 85 C, after a long sleep and after a 70 to 100 ns low; SIGNOFF PASS),
tt, ss_cold and ff_hot read wake_short 1.53 / 1.40 / 1.72 us and t_open 2.44 / 2.38 / 2.37 us,
and sf, 1.62 V, -40 C meets it again (1.82 us). t_open at sf, 1.8 V, 27 C went from 2.50 to
2.58 us, over the project's row there; it is listed (crossing_t_open_sf). The leaf and the macro
grow by 8.25 um (198.3 x 157.0 um).

## The en pin rows claimed that a low of 100 ns or more sleeps fully

The README's and the datasheet's rows for en said that a low of 10 ns or less changes nothing and
one of 100 ns or more sleeps fully, and gave nothing between. 100 ns is the limit of
bowti_enbuf's sleep_full row, which times ena and enb only. The macro's own nodes take longer:
after a 100 ns low gp keeps much of its charge and the loop restarts from there. The rows read the
leaf's row as the macro's.

Fix: both rows now give the deglitch's delay from the leaf bench (31.8 / 43.6 / 67.5 ns at ff_hot /
tt / ss_cold) as the boundary, call any longer low a sleep whose wake meets the wake row (the
shortlow bench), and no longer say when a sleep is full: no run times that.
