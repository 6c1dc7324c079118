# Detector read early with d well behind clk

The first cut of the detector compared d with a fixed reference near mid-rail,
made by a self-biased inverter (0.87 V at tt). In a skew sweep at tt it
answered early for every skew down to -150 ps, that is with L4 rising 150 ps
after P0. The sweep was a scratch deck built from the `pd` bench with 4 ps
steps (schematic).

With d low, only the reference side of the input pair conducts, and its
overdrive is small. The SA then took about 260 ps to resolve, and a d edge
arriving in that time took the decision over. With d high the overdrive is the
full supply, so the two cases were far from symmetric.

We now compare a buffered d with its complement from the same buffer, which
gives full overdrive whichever way d sits. The buffer keeps SA kickback off
the tap node. Its second inverter has a long channel (0.45 um), and its delay
cancels the 20 ps or so by which the SA samples after clk crosses mid-rail.
With the fix for the half-resolved latch in place as well, the `pd` bench puts
the offset at 0.5 ps (tt_027C_1v80), 3.5 ps (ss_125C_1v71) and 1.5 ps
(ff_n40C_1v89), schematic.
