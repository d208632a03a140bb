# Drawn bank: psdm flush with the ring's tap at its corners

**What failed.** At the four corners of the bank's substrate ring, psdm enclosed the tap by 0 um against the
0.125 um of nsd.5b / psd.5b (SkyWater's periphery rules), at (-8.965, -40.51), (-8.965, -1.2), (53.565, -40.51)
and (53.565, -1.2). signoff's DRC passed the drawing: the kit's KLayout manufacturing deck has no implant
enclosure rule, and Magic reads the implant into its device types.

**Cause.** The ring's side tap and its psdm ran from the centre line of the bottom tie strip to that of the top
one. The strip's tap starts at the ring's centre line, so the side tap's end stuck out 0.205 um past the strip's
end, with its edge on the side psdm's edge.

**Fix.** In layout/navpf_bank.py the side tap runs out to the strips' outer tap edges and its psdm to the strips'
outer psdm edges, so the ring's tap has one rectangular outline at each corner with 0.125 um of psdm round it.
Only tap and psdm change; the extraction moves by 1e-20 F in one wire capacitance. layout/implant_enclosure.py
checks the rule on the drawing in CI (tests/test_implant_enclosure.py): 4 shortfalls on the old drawing, 0 on
the new one (CI runs 20 and 21).
