Doubled wire loads on the select path
=====================================

On ASAP7 nothing analog is drawn, so the layout study of this design is a simulation. The injection mux and the select path (div16's sel, selb and fb, and the sign detector's inputs) are the nets whose loads move the loop's figures most, and every estimated wire load on them (0.15 fF local, 1 fF on the routes) is doubled by the corner parameter ``inject_wire_scale = 2``. The loop bench runs once more at every corner with that setting, for the stretch row spur_double_wire, and prints the same figures as at the corner's own loads. The spe bench was run at the same setting by hand for the static phase error at zero mismatch.

Every figure below is schematic, from runs of 2026-12-21 on the committed circuits:

- loop bench, ``signoff sim signoff/gibrax.toml loop --corner C``, which runs both settings at each corner (the model part's inject and offset runs, and the transistor run);
- spe bench, ``signoff sim signoff/gibrax.toml spe --corner C`` at the corner's loads and ``... --at inject_wire_scale=2`` with the loads doubled.

Results
-------

Each cell gives the figure at the corner's own loads, then with the select path's loads doubled.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss
     - ff
   * - S_c, least of the six steps
     - 0.374, 0.372
     - 0.381, 0.360
     - 0.368, 0.367
   * - S_c, largest
     - 0.422, 0.414
     - 0.395, 0.389
     - 0.446, 0.440
   * - Bandwidth ratio, least (at least 1/16 = 0.0625)
     - 0.0759, 0.0755
     - 0.0778, 0.0724
     - 0.0743, 0.0741
   * - Bandwidth ratio, largest (at most 1/10)
     - 0.0895, 0.0871
     - 0.0817, 0.0802
     - 0.0969, 0.0949
   * - Select window open margin at 4.8 GHz (ps)
     - 13.5, 12.0
     - 11.0, 8.5
     - 15.3, 14.1
   * - Select window close margin at 4.8 GHz (ps)
     - 14.7, 13.5
     - 13.2, 11.6
     - 16.0, 15.2
   * - PFD pulse end before the window closes, 4.0 GHz (ps)
     - 34.1, 35.8
     - 29.1, 31.6
     - 36.9, 37.8
   * - PFD balance at the mux, trim 64 (ps)
     - −3.19, −4.04
     - −2.51, −3.39
     - −4.69, −5.82
   * - Detector flip at the mux (ps)
     - −0.46, −0.40
     - +0.79, +0.87
     - −0.76, −0.74
   * - Static phase error at zero mismatch, loop reading: flip less the mux's neutral point (ps)
     - −0.41, −0.39
     - −1.42, −1.39
     - +0.31, +0.36
   * - Static phase error at zero mismatch, spe bench's pair deck (ps)
     - +0.02, −0.20
     - −0.56, −0.43
     - +0.31, +0.34
   * - Spur at a multiple of the reference rate, transistor run (dBc)
     - −37.4, −37.4
     - −37.1, −37.1
     - −38.2, −37.9

What moves
----------

Doubling the loads slows the select edges and the mux's injection legs a little, and nothing crosses a limit:

- The select window margins shrink most, by 1.2 to 2.5 ps at the open edge and 0.8 to 1.6 ps at the close edge. The least is 8.5 ps, at ss.
- S_c and the bandwidth ratio fall by at most 0.021 and 0.0054 (ss), and stay between 1/16 and 1/10 at every corner.
- The PFD balance moves 0.85 to 1.13 ps earlier, because fb carries more load. The trim takes this up, since it steers to the detector's flip, which moves by less than 0.1 ps.
- The static phase error at zero mismatch moves by less than 0.25 ps in either reading.
- The spur moves by less than 0.4 dB, and by most at ff. It is read in the cycles before the transistor run's phase step, which carry the static error of its 0.1% frequency offset, so both settings read about −37 dBc where the typical lock run, in lock after its settling, reads −49 dBc.

- The model part's fit at the doubled loads gives a tracking bandwidth of 1.55, 1.98 and 1.54 MHz at tt, ss and ff, against 1.77, 1.87 and 1.56 MHz at the corners' own loads (CI run of 2026-12-21, commit fd9bdd0, model). At ss that is 0.02 MHz inside the 2 MHz of tracking_bw, a row judged at the corners' own loads only. The transistor run's vctrl rate against the model's reads 0.96, 0.98 and 0.92 there, and its step against the model's 5.2, 6.1 and 2.8%.

No margin goes negative, so the study asks for no change. The loop bench makes no settling run with the loads doubled, since only the spur row reads it there.
