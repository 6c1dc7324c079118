# Detector benches lost their tap stage

When the tap stage gained its inner-node port for the fine bank, `benches/pd.sp` and
`benches/model_pd.sp` kept their old instances without it. ngspice then stopped with "Too few
parameters for subcircuit type tap_stage", so the `pd` bench and the model bench gave no figure.
The first pass of `make crossings` on the new cells showed it, and a model run failed on the
same deck. The whole sign-off would have failed on both.

Both decks now give the stage its inner node with a MIM capacitor of 4.9 by 4.9 um for the
bank's inner units at a middle code, next to the 7.1 by 7.1 um one that already stood for the
tap node's loads. The `pd` rows were met again at the three corners (offset -2.29, -2.48 and
-0.50 ps at ss, tt and ff, scratch runs `pdF-CORNER`, schematic) and at the six crossings
(`doc/crossings.md`).
