# Noise stretch row (60 uVrms), attempt 3: the sink-diode feed MPN at 16 times the area

Tried: attempt 2's OTA with MPN at w=36u l=16u ng=2 (16 x the gate area, about the same W/L), to cut
its flicker noise, the largest single contributor. Run: `signoff sim signoff/ketref.toml noise
--corner typ --samples 0 --schematic` in a scratch copy of 61c1ad0. Figure: 65.3 uVrms (65.4 before);
the OTA's own current fell to 27.4 uA (the longer device carries less).
Not kept: 0.1 uV for four times the area; the noise that reaches the output from the sinks' gate node
is mostly not MPN's flicker, and no single device carries enough of the total (the largest alone is
25 of 65 uVrms) for one change to reach 60 uVrms. Best figure: the signoff run's noise row.
