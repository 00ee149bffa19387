# Layout failures

## Array

- With well taps on the guard rings only, Magic's full rules reported 925 p-diffusions and 607 n-diffusions farther than 15 um from a tap (LU.3, LU.2) in the first build of the array, because the columns are about 150 um tall on the PMOS side. We put li tap strips under the tracks of every channel and drew each 75 um code switch as three 25 um devices in parallel, with a tap row strapped on metal2 between the parts. The next build still had 167 LU.3 errors in the top part of the code switch, which a tap strip in the code-gate channel removed.
- The same first build had 1116 metal1 spacing errors where a gate contact below its device met a via to the channel below. The gate line was sent towards the channel by comparing the contact with the channel's top edge, and a bottom contact lies inside the channel, so the line went the wrong way. It is now sent by the channel's middle.
- The clamps' gates came out as 12 floating nets in LVS (95 nets against 83), because the metal3 lines from the far code tracks had no via2 at the gate end. Adding it made the netlists match.
- A dummy transistor with every terminal on vdda is not dropped by netgen here (checked with two one-device netlists), so it would fail LVS. The dummy columns at the ends, the spare unit column and the empty PMOS half of the reference and master columns are poly stripes without diffusion.
