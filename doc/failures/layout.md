# Layout failures

The sections marked first unit belong to the drawing of the source-switched unit, which the steering unit replaced; they are kept for their causes.

## First unit: array

- With well taps on the guard rings only, Magic's full rules reported 925 p-diffusions and 607 n-diffusions farther than 15 um from a tap (LU.3, LU.2) in the first build of the array, because the columns are about 150 um tall on the PMOS side. We put li tap strips under the tracks of every channel and drew each 75 um code switch as three 25 um devices in parallel, with a tap row strapped on metal2 between the parts. The next build still had 167 LU.3 errors in the top part of the code switch, which a tap strip in the code-gate channel removed.
- The same first build had 1116 metal1 spacing errors where a gate contact below its device met a via to the channel below. The gate line was sent towards the channel by comparing the contact with the channel's top edge, and a bottom contact lies inside the channel, so the line went the wrong way. It is now sent by the channel's middle.
- The clamps' gates came out as 12 floating nets in LVS (95 nets against 83), because the metal3 lines from the far code tracks had no via2 at the gate end. Adding it made the netlists match.
- A dummy transistor with every terminal on vdda is not dropped by netgen here (checked with two one-device netlists), so it would fail LVS. The dummy columns at the ends, the spare unit column and the empty PMOS half of the reference and master columns are poly stripes without diffusion.

## First unit: periphery

- A Tcl variable reused between rows stacked each row of devices onto the metal4 band of the row below, which shorted nearly every net to a supply. Magic's DRC did not flag it, since the overlapping shapes were of one net each time; LVS of the part found it. The band's top is now kept apart from the last riser's track, and the script stops with an error when two risers of a row come closer than 0.45 um.
- MOS capacitors drawn with 80 um fingers broke the 15 um tap distance of Magic's full rules (LU.2, LU.3). They are now several instances with fingers of 20 to 24 um, at the same total width.
- Metal4 painted over the top-plate contact of a MIM capacitor was flagged by DRC. The strap now meets the plate's metal4 rim only, and metal3 keeps 1.34 um from capm.
- Generator devices of l = 0.15 um with several fingers put their gate contacts alternately above and below the device, which left half the fingers unconnected to a row's gate line. The generator's options min_allc 0, min_effl 0.3, topc 1 and botc 0 put them all on top.
- In the first build of the second floorplan the two bias rows ended at 204 um, above the vssa shield that separates them from the switching rows at 177.8 um (the height of the vssa pin). The resistors, placed on their side, were wired from geometry turned the wrong way, and the bias row took 22 lanes because every net leaving it ran to the row's end. With the geometry turned like the cells and the rows regrouped by function (parking taps and followers, then cascode bias, power-down, gate lines and amplifier), the bias rows end at 172 um.
- The same build had 1032 via.5a errors on the MOS capacitors, where via1 was painted on the generator's 0.23 um metal1 columns, and nwell.2a errors where two PMOS capacitors abut and the well between them stopped short of the ring ends. Each column now gets its own metal1 first, and the well bridge spans the whole well height. A via2 painted as a bare cut on the 0.3 um channel track under a MIM capacitor's rim broke via2.4a. It now carries its metal2 and metal3 pads.
- LVS of the part found vdda and vssa merged (69 nets against 70) with Magic's DRC clean. The vdda rail on the left, which feeds the PMOS capacitor plates and the bias rows, took its height from every vdda track starting at x = 3.2 um, and the switching rows start there too, so the rail ran up through the drivers' risers. The rows that use the rail now register themselves.
- The first extraction of the pump with the new part had 120 fF between pd or pd_b and the bias nets (ib_cp, vbp, gate_p, hold_p), because both logic lines ran the length of the two bias rows to a trunk on the right. Every device that pd or pd_b drives now stands at the left end of the bias row, next to the pd pin, which leaves 12 fF.

## First unit: top cell

- A via painted as a Magic contact of the same size as the metal squares around it fails Magic's full rules (via2.4a, met3.4, via3.5, met4.3): a contact area carries no metal beyond its own edge. Every via in the channel has 0.1 um of metal around it on both layers.
- A Tcl error in a script given to Magic on its command line leaves Magic at exit status 0. The top script runs inside a catch and exits with status 1 on any error, so make stops instead of copying an old GDS.

## First unit: the extracted pump in simulation

The cp bench on the extraction (`signoff sim signoff/bsc_cp.toml cp --corner tt --samples 0`, kit inv_2 drivers, 400 ps pulses) stops with "the switch gates pulse for 111 ps (up) and 379 ps (dn) of 400 ps" at code 8, and with no pulse at all on one switch gate at code 63. Its currents from the 1 ns leading cycles were 3.3 to 4.8 µA up and 0.3 to 5.3 µA dn at code 8, against about 20 µA on the schematic. Two faults of the drawn pump add up here, and neither is mended yet.

- The segments' inner nets are buses. The schematic draws each segment as parallel devices that share their source and cascode nodes (up_s, up_d, dn_d, dn_s of each segment), so the array joins every unit of a segment with a metal2 bus across the array. The extraction puts 91 to 171 fF on these nets in segment 3 and 145 to 485 fF in segment 5, where the schematic has a few fF a unit. A unit's source-to-cascode node swings by some 0.6 V in each pulse (doc/failures/pump.md, fourth attempt), so the bus takes the pulse's charge. With the capacitance on these four nets cut to a tenth in a copy of the extracted netlist, the same deck read 17.9 to 18.7 µA up and 17.4 to 19.8 µA dn at code 8, and 122 and 152 µA at code 63. The fix is a unit with its own inner nodes, in the schematic (one subcircuit a unit) and in the array (no bus on those nets); only the code-switch nodes up_r and dn_r, which stand still, may stay shared.
- The phase drivers lose the pulse. Each phase is three inverters that taper by about 10 and 12 a stage, and the layout adds 26 fF on each first-stage output and 43 to 58 fF on each second-stage output. In a probe run of the first periphery the second stages peaked at 0.5 to 1.0 V. With the second floorplan the dn switches pulse for 379 of 400 ps, but the up switches, behind the weakened upb taper of the fifth attempt, pulse for 111 ps. The drivers need a taper of 3 to 4 a stage and an edge order set by logic rather than by a weak device.
- In the first periphery the input ports carried 22 to 50 fF of wire, which slowed the kit inverters of the bench to 300 ps edges. The second floorplan puts each phase's first stage beside its pin, which leaves 8 to 15 fF.

## Steering unit: PMOS array

The first version drew every device with the kit's generator, one unit a 6.1 x 7.05 um cell, and came to 89.9 x 107 um. These failures were met in it:

- The first build put both bias gates of every unit on a via1, the dummy units included. In a dummy the gates sat on vdda, so the vbp trunk passing over the bottom dummy row joined vdda to vbp. LVS of the part found it (vdda missing from the net list, 913 devices on one bulk net) with Magic's DRC clean.
- cp::begin loads a saved cell of the same name, so a second run in the same folder painted the new cell over the old one and gave metal2 spacing errors on trunks that were no longer drawn. The part removes its .mag files before it starts a cell.
- A pin riser 0.35 um beside another segment's trunk joined codeb1 and codeb2 (432 nets against 433). The segments' levels in the top channel are ordered so that few risers pass a trunk, and a riser that would still pass one is moved aside and brought back to its pin above the last level.
- The first extraction gave 139 fF on vctrl and 70 to 76 fF on the phase nets of segment 5, mostly from trunks at 0.36 um spacing and from the two phase gates crossing on top of each other in every unit. Shared vctrl trunks and empty slots beside them brought this to 76 fF on vctrl and 65 fF on pg_out5, still far from the targets, because every unit's gates and drains ran on full-height column trunks.

The array was then redrawn by hand with a unit of two diffusion strips, 7.79 x 3.08 um. The source strip holds the code switch and the source (two fingers of 2.8 um about node d), so node r needs no metal. The steering strip holds casc, dummya, out, dump, dummyb and cascd, with a and b joined by locali across their dummies. The array is 89.9 x 59.6 um.

- The strip narrows to 0.42 um under the two dummies. Magic's poly.7 wants 0.25 um of full-width diffusion beyond each neighbouring gate, so the a and b regions are 0.33 um long instead of the 0.28 um that the contacts need.
- The first build of the compact array shorted vctrl to vbd and ib_dump (70 drains on vbd in LVS of the part) with Magic's DRC clean. The vctrl via on the column edge reached 0.02 um into the drain pad of an always-on unit in the mirrored column beside it. The via now sits 0.5 um above the strip.
- Spare places inside the ring joined their gates and diffusions on metal1 at x = 1.24 um, which is a codeb track in every column, so codeb0, codeb3 and codeb4 went to vdda. A spare place now keeps only the gate lines that pass through the column.
- The sign-off's LVS drops a device whose drain, gate and source are one net, but netgen does not, so the part's own LVS drops such devices from the extraction first. The top and bottom dummy rows sit on vbp, since their gates are the columns' source gates. When the bottom row lost its gate pads to save 0.4 um, the source gates of all columns formed a net of 115 gates apart from vbp, until the vbp trunks also dropped a via on the top row.
- The bottom dummy row is turned upside down, and with the side columns left upright their taps met the row's p-diffusion at the two corners. The KLayout deck reported 13 implant markers there (nsdm.2, psdm.1, psdm.2), which Magic's rules do not check. The corner cells are now turned over too.
- With no line between segments in the top channel, pg_out5 and pg_dump4 shared 5.7 fF. A vdda line now separates two segments whose facing lines run side by side for more than 10 um (two lines), and the largest coupling between two segments in the part is 1.5 fF.
- Wire capacitance of the part alone (Magic, `ext2spice cthresh 0`): vctrl 31 fF, dump 64 fF, pg_out5 52 fF, pg_dump5 48 fF, pg_out4 31 fF. With the phase tracks over the source strip, reached by locali bars of about 4 um from the gate pads, pg_out5 was 73 fF. The tracks now lie on metal1 right over the steering gates, which gave 53 fF. A column of four units alone has 1.0 fF of pg_out a unit (0.34 fF to the well, 0.29 fF to pg_dump, 0.26 fF to vbpc), and continuous poly gate lines without pads measured 0.8 fF a unit, so the 32 units of segment 5 alone exceed the 25 fF target. The top channel and the risers add about 15 fF. Of the 31 fF on vctrl, 7 fF are to the well under its five trunks of about 39 um, 5 fF to dump and 4.6 fF to vssa.

## Steering unit: NMOS array

- Netgen keeps a transistor whose drain and source are one net, so the first LVS of the part read 746 devices after merging against 700. The part's LVS drops such devices from both netlists before netgen, as the pump's LVS does. The unused slots of the always-on units had been tied to their unit's own node a, which is not a rail; they are now tied to vssa with their gates.
- After `getcell`, Magic's `cellname list self` names the cell just placed rather than the cell being edited. The unit cells, drawn with it as the return point, were saved inside one another and the array cell was written empty (a 122-byte GDS). The unit procedure now loads the array cell by name.
- The extracted wire capacitance is far above the pump's targets: 80 fF on vctrl, 75 to 79 fF on the phase nets of segment 5 and 54 to 55 fF on those of segment 4 (Magic, `ext2spice cthresh 0`). A unit here is one row of eight generator devices, 9.7 by 6.6 um with its share of the channels, so vctrl needs six tracks of about 60 um and every phase net of segments 3 to 5 two or three tracks across the array. Magic puts 80 to 100 aF/um between metal1 tracks 0.2 to 0.3 um apart, about as much as to the substrate. Narrower tracks (0.14 um, with pads at the contacts) and the phase lines at the channel edges took about 10% off. A wider pitch for the phase tracks cut segment 5 by another 10% but made the array 15% taller, so it was not kept. The targets need units of about a third of this area, with shared diffusion and the gate lines kept inside the unit.
- In the redrawn array a unit is two hand-drawn strips of shared diffusion (the six steering devices in one, the sink and the code switch in the other, joined at r without a contact). Where the strip's width steps, Magic's full rules flagged 2268 poly.7 errors, because a 0.28 um contact region leaves less than 0.25 um of diffusion beyond the wider gate once the step keeps 0.075 um from the narrower gate's poly. Those regions are now 0.325 um long, so a unit is 3.32 um wide and a row holds 26 units.
- The first pump LVS of the new units had 97 devices too many. The unused slots of the always-on units had drain and source on one node but their gates on the vbnc line, and the pump's LVS drops a device only when its gate, drain and source are one net. Each such slot's gate is now tied to the node it shorts.
- With the ring rows cut to the one strip that faces the array, the bottom ring's vssa track had been shortened to clear the vbnc contacts beside the ring, which left that row's dummies floating (LVS still matched, since all their devices are dropped). The bottom ring row now has no vbnc line, and its track runs on to the guard ring.
- At 51.2 um tall the array gave a pump in which LVS found vbnc merged into vssa, while the part alone was clean. The periphery is placed from the channel above the array, so it moved down with it, and the jumper of its vbnc pin met the via of the vssa rail in the gap under the array (x = 114.5 um, y = 42.6 um in the pump). Every array height tried below 55.4 um failed the same way. The array keeps at least 55.45 um (narr_least_height) until the top cell keeps the periphery's jumpers clear of the gap rails.
- Vias of one net placed side by side (a gate line's via and a track's via on one trunk, a track's via beside a stub's contact) left notches under the spacing rules (met1.2, met2.2); they are joined with a full-width patch. A gate line of one pad was under the metal1 minimum area until its ends were taken 0.3 um past the pad.
- Extracted wire capacitance of the redrawn part alone (Magic, `ext2spice cthresh 0`): 43.7 fF on vctrl, 33.3 fF on ng_out5, 40.1 fF on ng_dump5, 21 to 27 fF on the phase nets of segment 4, at most 0.13 fF between nets of different segments and at most 1.3 fF on a unit's inner node. Segment 5 fills the middle row and the rows beside it, so its gate lines meet their trunks with no channel track. What remains on vctrl is mostly its tracks and stubs over the substrate (14.6 fF) and the dump track beside it in each steering channel (10.2 fF); on ng_dump5 it is the substrate (10.9 fF), the out phase line of the same rows 0.9 um away (9.4 fF) and the dump track (6.7 fF).

## Steering unit: periphery with the amplifier cell

- The kit's generator leaves the last generated device as Magic's edit cell, and `load` alone does not change it back. The first build of bsc_cp_periph therefore painted the amplifier's wiring into one transistor's cell, and Magic refused to save the amplifier under its own name. A part's cell is now opened with `select top cell` and `edit` after `load`.
- A contact column that Magic stores as several rectangles was read as several columns, so a drain via and a source bar landed on one column and DRC flagged the metal2 and metal3 beside them (met2.2, met3.2). Columns are now merged by their x centre.
- Magic's DRC knows no nets, so two via pads of one net 0.1 um apart on a track were flagged as spacing errors. Pads of one net closer than 0.9 um are now joined.
- With both input pairs in one channel and the two rows aligned, a stub from above and a stub from below met at the same x on different nets, each of which had to lie above the other. The router now slides the lower row by 0.3 um until the channel can be ordered.
- The first build put 20.9 fF of wire on vctrl (Magic extraction of the part, cthresh 0, flattened). Its input pairs sat in the amplifier's middle channel, so the metal4 trunk between the two amplifiers ran 40 um, next to the vbn trunk. Common-centroid pairs came to 21.7 fF, because they spread each input over 12 um of track. With both pairs side by side in the bottom channel, the second amplifier flipped and the trunk next to one that ends below it, the figure fell to 16.7 fF. About 4 fF of each amplifier's share was coupling of the pair gates to their own sources and drains, through the fringe of the contact columns' metal1 and local interconnect. The pair devices now join their columns on local interconnect beyond the diffusion, with no metal1 on the columns, which leaves 14.9 fF. That is still over the part's 8 fF share.

## Steering unit: phase generators

- The first build ran the control nets (code, e and eb of each segment) on metal2 tracks in the logic row's gap, from the left edge to their segment. Neighbouring tracks of two segments coupled by up to 4.8 fF (code5 and e4), and up to 7.6 fF between two segments in all. The control nets now run on metal1 lines beside the logic row, with a shield line on the rail between the segments' groups, and drop to the row in metal2 only within their own slot.
- In the first build of that bus the drop of code0 came down through the column of left-pin vias at x = 0.5 um and joined en, code0, e0 and eb0 (LVS: 120 nets against 123, with Magic's DRC clean). Each control net now drops at its pin nearest the middle of its slot.
- Segment 5's last stages carried 6.2 to 6.9 fF of wire inside the cells, of which about 3 fF was the generator's metal1 on the rail strips next to the output strips and 1.2 fF the gate's locali under the outputs. The inverters now use devices without metal1 on the rail strips, which get an mcon at the rail end only, and the gate locali stays under the access strip, which left 4.5 to 5.2 fF. The chain row of gbot is now placed upside down, so that its outputs leave through the NMOS side towards the array, and segment 5's dn outputs carry 4.9 and 5.0 fF.
- cp::begin loads a cell that already exists on disk, so a second build in the same folder drew over the old cell ("Can't place a cell on an exact copy of itself"). The build now clears the cell before drawing.

## Steering unit: top cell

- After the kit's generators have run, Magic's `load` moves neither the edit cell nor the window's root cell, so the first build drew the whole top cell into bsc_cp_gtop, and the GDS's top cell was bsc_cp_gtop. Every part and the MIM device are now made before the top cell is opened, and each part's size is taken right after it is built.
- The two 80 um MIM capacitors first grew from the channel's edge into the channel, because the sign that chooses up or down was inverted; DRC found capm beside the channel's via2 and via3 (capm.8, via3.4).
- Pins of the two arrays at nearly the same x sent their stubs across each other's track in the channel. The script now moves such a stub sideways on metal1 next to its array's edge, and stops if no place is free.
- Pins of the periphery level with the channel dropped their via3 landings onto other nets' tracks (523 metal3 spacing errors). Those pins now reach their track on metal2 in the columns nearest the arrays, which no other stub crosses, and the others rise on metal4.
- Two landing pads of one track 0.3 um apart left notches in the 0.3 um track (met3.2). Tracks are now 0.5 um, as wide as the pads.
- Metal3 stubs at the generators' 0.56 um pin pitch broke the metal3 spacing. The bus is now met by metal1 from a short metal2 extension of each pin outside the part, clear of the generators' shield lines.
- The vctrl port label stood on its own piece of metal3, so LVS found the vctrl port without the pump's 126 cascode drains. The label now lies on the track.
- The code and enable lines ran side by side for 270 um in one metal2 bus, with 24 to 27 fF between neighbouring segments' lines. The lines now stand in groups by segment with a vssa shield between groups, which leaves 4.6 fF (code4 to code5, in the rails between the NMOS array and its generators). These lines are static while the pump runs, so the wiring figures count them apart from the switching nets.

## Steering unit: the extraction in simulation

- The tool names an extracted net after the schematic only where the match is unique, so the units of a segment keep Magic's names for their inner nets. `bsc/netlist.py` finds units by their inner nets instead.
- With a subcircuit a unit, the schematic took four times the CPU of the shared-node schematic in the cp deck (87 against 18 s for one transient at ff, without mismatch). The extraction is reduced by merging each group of alike units into one instance of m = their count, with mult = the count on its devices so that mismatch keeps the spread of the group's sum. On the per-unit schematic the merged and the unit-by-unit netlists gave the same charge to 6e-4 (hand runs, ff, without mismatch), and the merged extraction runs at the shared-node schematic's speed.
- Dummy poly without diffusion extracts as floating nets with capacitors only; they are tied to vssa.
- An m on a subcircuit call multiplied its devices only where some device line elsewhere in the deck carried an m of its own (a one-device subcircuit called with m=16 gave one device's current in a small deck, and sixteen times that once a device with m=2 was added). The reduced pump always holds such lines, and its static currents at code 63 agreed with the flat extraction within 1% (128.3 and -126.8 uA against 128.0 and -128.0 uA, hand run at ss). The multiplier cannot move onto the devices instead: the tool's pex check then refuses the netlist as an extraction of the pump.
- The extraction put the replica and dump-node errors at 5.6 and 4.5 mV at tt without mismatch (cp bench, CI run at commit 3b73540), where the schematic reads 3.6 and 1.4 mV. The periphery draws each amplifier's tails and output sink as one device of twice the schematic's width, which LVS accepts as the same total width, and the wider device's narrow-width effect moves its current against the mirrors that set the amplifier's zero output at balance. With those three devices drawn in the schematic's own width the errors came back to 3.66 and 1.39 mV (hand run at tt), but the generator's two-finger device then put its drain column within 0.28 um of the joined source bar (met1.3b, m1.3ab), so that drawing was not kept, and replica_error and dump_error stand in signoff/pending.
- The first layout/wiring.py counted only inner nets that keep the schematic's names, which the tool gives to segment 0's units alone, and read 0.78 fF as the largest inner node. It now finds every unit's inner nets through the devices they join and takes a unit's segment from its devices' gates; the largest inner node is 1.43 fF, and the largest coupling between two segments' switching nets stays 1.46 fF.

