# Trial check read a line just over T as a harmonic

Scenario 3 checks that every trial with the line between T and 2T reads long, so that the search
has no harmonic. With the carry count search in the controller, the ff 667 MHz case
(`build/runs/model-band2-ff-667`, model fitted to schematic block runs in the same bench) failed
with "a trial between T and 2T read short". The search had tried coarse 3, fine 17, where the line
was 1500.2 ps against a period of 1499.25 ps. The trial threshold is T + flop_b - flop_a - offset,
1501.1 ps in that run, so by the trial equation this trial must read short, and it did.

The check counted every line above T. It now counts the lines above the trial threshold plus the
detector's aperture (and below 2T), the band where a short answer would be a harmonic. The trial
equation check still judges every trial outside the aperture, including those between T and the
threshold. With the change the case passed on the same parameters, with 7 trials in the band, all
long (scratch run of `model/run_logic.py --scenario 3` on that run's `parameters.txt`).
