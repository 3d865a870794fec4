# vco: quadrature after the duty trim

## Cause
The iq bench reads quadrature on rising edges at the codes where the duty loop ends. Its worst
seeds gave 3.894 deg at tt (seed 16), 5.253 deg at ss (seed 11, I at code 9 and Q at 7) and
4.217 deg at ff (seed 16), against 5 deg. Two parts add up.

- The trim moves the rising edge. It shifts the converter's crossing along the ring's edge, so a
  code moves the rising edge by about half the duty step. On the ss deck without mismatch, at band
  9 and 0.3733 V (seed 11's lock point), quadrature reads +0.01 deg with I and Q at code 8, +2.50 deg with I at 9 and Q at
  7, and -2.52 deg with I at 7 and Q at 9 (4 ns runs, schematic). The duty loop sets the two codes
  apart whenever the two converters' duty errors differ.
- Mismatch in the ring's tail legs and in clk_buf. For seed 11 at ss, at codes 9 and 7, each group
  mismatched alone with the rest nominal moved quadrature from +2.50 to +3.63 deg (the delay cells'
  tail legs, 3 to 24 fins each) and to +3.63 deg (clk_buf, div_buf and the prescalers); the input
  pairs, loads and cross pairs, the converters, the bias and the dummy fronts moved it by 0.2 deg
  at most, and every device together gave +5.24 deg. With the converter before its trim moved into
  the self-bias, seed 16 at tt read -5.62 deg, of which the tail legs of stage 1 alone gave
  -3.55 deg: its fixed leg Nfix (19 fins) drew -11.6 mV, 3.4 sigma.

## Fix
A trim that moves only the falling edge would leave the rising edges in place,
and the specification leaves a phase trim to later work. We tried more fins in the two mismatch groups
instead, each on copies of the cells with every other file as released. Each attempt ran once with
`signoff sim signoff/lizard_quad.toml iq --corner ss --out /work/runs/quad/attemptN` (schematic,
16 seeds, 0.3 fF of wire load).

| attempt | change | quad_error_deg at ss | worst seed | duty_error_pct | power or band notes | run folder |
|---|---|---|---|---|---|---|
| 1 | clk_buf with twice the fins on every device, prescalers and div_buf as released | 4.590 | 11 (I at 10, Q at 8) | 0.743 | each of the two clk_buf from 58.9 to 73.1 uW at tt and from 53.4 to 65.5 uW at ss, bands 7 to 13 with the released tail | /work/runs/quad/attempt1 |
| 2 | delay cell tail legs, band switches and Nfine with four times the fins at four times the length | 4.187 | 11 (I at 9, Q at 7) | 0.622 | 13 of 16 seeds one band higher than in attempt 1, bands 8 to 13 | /work/runs/quad/attempt2 |
| 3 | both 1 and 2 | 3.373 | 11 (I at 10, Q at 8) | 0.605 | as 1 and 2 | /work/runs/quad/attempt3 |

The released cells read 5.253 deg at ss in the iq run under Cause (seed 11, I at 9 and Q at 7). The
sigma of the quadrature over the seeds was 2.43, 1.76 and 1.58 deg in attempts 1, 2 and 3, and
ngspice took 603, 625 and 587 CPU seconds.

- Every attempt meets 5 deg at ss, attempt 1 by 0.41 deg only. None of them has run at tt or ff.
- The bench draws each device's offset as 15 mV over the square root of its fins and gives no
  credit for length. Attempt 2 therefore halves the tail legs' sigma in the bench, where the area
  would give a quarter.
- At four times the length the legs draw less current from the same nbias, so the ring runs slower
  in a band. The seed bands of attempt 2 were 11 10 8 9 11 8 13 9 11 11 10 8 10 11 10 9 (seeds 1 to
  16), against 10 9 7 8 10 8 13 8 10 10 9 7 10 10 9 8 with the released tail in attempt 1. vctrl at
  4.0 GHz spanned 0.281 to 0.386 V, against 0.272 to 0.374 V.
- The clk_buf power comes from a deck of its own: the buffer on a supply of its own at 4 GHz, driven
  through a copy of the converter's output stage from a 20 ps pulse behind 1 kOhm, with div_buf's
  inverter beside it and 10 fF on each output (schematic, decks and logs in /work/runs/quad/power).
  It leaves out the converter's own extra current into the doubled input.

Attempt 2, delay_cell:

```
--- a/circuits/delay_cell.sp
+++ b/circuits/delay_cell.sp
@@ -22,16 +22,16 @@
 Ncn vss outn vss vss nmos_lvt l=40n nfin=200 $ as Ncp
 
 * TAIL
-Nfix tail nbias vss vss nmos_lvt l=40n nfin=19 $ fixed leg, 95 uA
-Ns3 tail b3 l3 vss nmos_lvt l=20n nfin=24 $ band switch, fins as its leg
-Nb3 l3 nbias vss vss nmos_lvt l=40n nfin=24 $ band leg 8, 120 uA
-Ns2 tail b2 l2 vss nmos_lvt l=20n nfin=12 $ band switch
-Nb2 l2 nbias vss vss nmos_lvt l=40n nfin=12 $ band leg 4, 60 uA
-Ns1 tail b1 l1 vss nmos_lvt l=20n nfin=6 $ band switch
-Nb1 l1 nbias vss vss nmos_lvt l=40n nfin=6 $ band leg 2, 30 uA
-Ns0 tail b0 l0 vss nmos_lvt l=20n nfin=3 $ band switch
-Nb0 l0 nbias vss vss nmos_lvt l=40n nfin=3 $ band leg 1, 15 uA
-Nfine tail vfine vss vss nmos_lvt l=40n nfin=9 $ fine leg, 4.5 times the tune_vi diode: 7 to 37 uA over the window at tt
+Nfix tail nbias vss vss nmos_lvt l=160n nfin=76 $ four times the released 19 fins at four times 40 nm, for mismatch
+Ns3 tail b3 l3 vss nmos_lvt l=80n nfin=96 $ four times the released 24 fins at four times 20 nm, for mismatch
+Nb3 l3 nbias vss vss nmos_lvt l=160n nfin=96 $ four times the released 24 fins at four times 40 nm, for mismatch
+Ns2 tail b2 l2 vss nmos_lvt l=80n nfin=48 $ four times the released 12 fins at four times 20 nm, for mismatch
+Nb2 l2 nbias vss vss nmos_lvt l=160n nfin=48 $ four times the released 12 fins at four times 40 nm, for mismatch
+Ns1 tail b1 l1 vss nmos_lvt l=80n nfin=24 $ four times the released 6 fins at four times 20 nm, for mismatch
+Nb1 l1 nbias vss vss nmos_lvt l=160n nfin=24 $ four times the released 6 fins at four times 40 nm, for mismatch
+Ns0 tail b0 l0 vss nmos_lvt l=80n nfin=12 $ four times the released 3 fins at four times 20 nm, for mismatch
+Nb0 l0 nbias vss vss nmos_lvt l=160n nfin=12 $ four times the released 3 fins at four times 40 nm, for mismatch
+Nfine tail vfine vss vss nmos_lvt l=160n nfin=36 $ four times the released 9 fins at four times 40 nm, for mismatch
 
 * WIRE LOAD
 Cw_outp outp vss {cwire}
```

Attempt 3 is attempt 2 with the clk_buf of attempt 1.

We adopted attempt 1, the one that touches no cell of the ring, so the band plan and the loop's
preset bands stay as they are (circuits/clk_buf.sp). Every bench that holds clk_buf ran again in
the release's CI run, which gives the row's figures at every corner. Attempts 2 and 3 stay on
record as the next margin, if a later change takes some of attempt 1's.
