# Trim bank on the extracted sc2

The trim bank moves unit 3's even charge by (m + 1/2) steps through a three-level bridge of Cu
units. The bridge levels float in phase 2, and a charge on bridge3 reaches the top plate about
300 times smaller, so any capacitance that skips a level counts many times over. On the extracted
layout at tt, one femtofarad from a trim plate adds to its bit about seven steps when it reaches
the top plate, two steps on bridge1, a third of a step on bridge2 and a sixtieth on bridge3.
The lines rest, restb and drive swing 1.8 V in every transfer and only with en3 high, so the
reference run does not remove them. A femtofarad from one of them to one top plate alone reads
about 4 % of even charge.

## Failure

Once signoff/nuthatch.toml gave sc2 its layout, the trimcharge bench failed two of its rows:

| Corner | Step, least | Step, largest | Code -15.5 | Code +15.5 | Imbalance |
|---|---|---|---|---|---|
| tt | 0.200 % | 0.610 % | -3.898 % | +5.236 % | 0.204 % |
| ss_cold | 0.210 % | 0.566 % | -3.987 % | +5.110 % | 0.161 % |
| ff_hot | 0.191 % | 0.660 % | -3.788 % | +5.382 % | 0.270 % |

The P bank gave about 0.33 % a step and the N bank 0.26 %. The step across zero read 0.61 %,
and on the P side the carry from 7 to 8 read 0.41 %.

## Cause

We solved the three floating levels of both banks from the extracted capacitors for each code.
That reproduced the bench's 32 values within 4 % and let us drop one capacitor at a time. The
largest terms were these (tt):

| Coupling | P bank | N bank | Effect |
|---|---|---|---|
| topp to half | 0.32 fF | none | +0.30 % on every positive code |
| topp to bridge3 | 0.34 fF | 0.02 fF | P steps 12 % larger |
| bridge1 to plate3 | 0.75 fF | 0.05 fF | P carry from 7 to 8 of 0.41 % |
| bridge1 to plate0, plate1, plate2 | 0.13 to 0.16 fF | up to 0.05 fF | bit 0 heavier than an eighth of bit 3 |

The two banks had been drawn alike rather than mirrored. The N bank's inner field is on its
left, next to its bridge resets and to the top plate unit, so its top and bridge1 buses were
short. The P bank's inner field is on its right, so the same buses ran the whole width of the
bank. The topp bus passed the half-step and bridge3 units, and the bridge1 bus of the switch
channel ran 37 um beside the plate3 bus of the first array row. On both banks bridge1's track
also ran 2 um from the plate units of the inner column. Magic finds side coupling out to 8 um.

Apart from these, the drawn wiring loads the bridge levels by about 30, 46 and 100 fF (bridge1,
bridge2, bridge3), which includes the 2.6 fF that Magic finds on each unit. With the shunts
of the schematic that gave a step of about 0.25 % once the couplings were removed, so 15.5
steps fell short of 3.9 %.

The imbalance at mid code was 0.20 % against -0.01 % on the schematic. Removing the six
capacitors between the top plates and rest, restb and drive from a copy of the extracted
netlist brought the dacimbalance bench back to -0.02 %. topn saw 0.04 fF more of rest and
0.02 fF more of drive than topp. The joining channel took both top plates across the tracks of
all three, and in the main switch channel the rest bus had rstb beside it only over the P half,
so the crossings on the N half were less shielded.

## Fix

In layout/sc2.tcl:

- The P bank is the mirror of the N bank. Its device rows and unit rows are reversed, its units
  are turned left to right, and the N array keeps to its outer side as the P array does.
- bridge1 and bridge2 leave on the inner side, next to their resets, so their buses are short and
  pass no plate or half. bridge3, the plates, half and the pick lines leave on the outer side.
- The inner field runs vss, bridge1, vcm, bridge2, vdd and topp from the bank outwards, with the
  vdd shield of the top row's channel taking vdd up beside topp. A vss shield lies above bridge1
  at the top of the switch channel.
- Only plate3 and plate2 units sit in the inner column (unit row 2 is now 2 1 0 1 2).
- topp and topn cross from the main fields to the trim fields on a strap between two array
  channels of the main block, not in the joining channel. rest and restb lie between p1 and p1b
  in the main switch channel, which run the whole width as they do.

In circuits/trimbank.spice the levels now total 3, 6 and 18 Cu (one bridge1 shunt, four bridge2
shunts), still 25 Cu a bank. With no wiring that is 1/303, or 0.330 % a step. On the extracted
layout it reads about 0.27 %, about midway between the step limit of 0.31 % and the 0.25 % that
15.5 steps need to reach 3.9 %. The sc2 area is unchanged at 265.45 x 166.93 um.

## Results

Extracted sc2, `signoff sim signoff/nuthatch.toml trimcharge --corner tt,ss_cold,ff_hot
--samples 0 -j 2`:

| Corner | Step, least | Step, largest | Code -15.5 | Code +15.5 | Smaller range | Imbalance |
|---|---|---|---|---|---|---|
| tt | 0.264 % | 0.282 % | -4.230 % | +4.197 % | 4.197 % | -0.009 % |
| ss_cold | 0.272 % | 0.280 % | -4.332 % | +4.284 % | 4.284 % | -0.017 % |
| ff_hot | 0.254 % | 0.275 % | -4.107 % | +4.102 % | 4.102 % | +0.006 % |

The steps still scatter by about ±0.01 % at tt and ff_hot from one code to the next without a
pattern. That is about 5 uV of u2, and we take it for the resolution of the bench. Over the 8 fixed-seed mismatch
samples at tt (`signoff sim signoff/nuthatch.toml dacimbalance --corner tt --samples 8 -j 2`)
the imbalance magnitude reads 0.009 % to 0.017 % (sigma 0.0024 %).

At the crossings where the lvt bridge reset once leaked (`signoff sim crossings/crossings.toml
trimcharge --corner fs_hot,ff_hot_low --samples 0 -j 2`), fs_hot reads a step of 0.257 % to
0.272 % and a range of -4.109 % and +4.075 %, and ff_hot_low 0.255 % to 0.274 % and -4.113 %
and +4.072 %.

OTA2 is unaffected. The ota2 bench on the extracted cells reads 82.6, 84.6 and 82.8 deg at tt,
ss_cold and ff_hot.
