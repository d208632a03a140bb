# Drawn bank: paths coupled through their tracks

**What failed.** The first drawn array (units at 9 um channels, met2 tracks at 0.7 um pitch, no guards) coupled
each path net to the paths beside it by 20 to 23 fF per neighbour, 26 to 100 fF per net in all, and the
differential capacitance of the eight paths spread over 33 fF (0.09 % of a path). Figures from Magic's
extraction of the array alone, trial layouts made while drawing, not kept.

**Cause.** Each path's units sit in one channel's track bundle beside the tracks of the units above and below
them, so adjacent tracks of different paths ran side by side for up to 400 um. Units at the array's edge face a
dummy (vss) instead of a path, so the coupling was not even the same for every path: the edge nets had a third
less.

**Fix.** A vss met2 shield between every two tracks (pitch 1.2 um, channel 12.6 um), a met4 guard grid on vss in
every row gap and down every channel, and the top collector line shielded by the met3 sheet at the same
spacing as the others. Coupling to other paths fell to 5 to 9 fF per net and the spread to 3.8 fF (0.011 %),
same extraction. The whole bank's path capacitances now spread by 0.0128 % at tt (signoff/bank.toml, row
path_match).

The first guard grid was 0.3 um wide, which left the via3 at its crossings 0.05 um of met4 enclosure against the
kit's 0.065 (KLayout m4.3, Magic met4.3); the guard is 0.4 um wide and the row gap 3.2 um, so it stays 1.34 um from
capm2 on both sides.
