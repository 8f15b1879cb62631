* FullrateHoldStudy model entry point: the kit's corner sections reduced to the `continuous/` files our
* devices use (nfet_01v8, nfet_01v8_lvt, pfet_01v8_lvt, res_high_po, cap_mim_m3_1, junction diodes).
* The kit's combined/sky130.lib.spice sections also load the legacy discrete models (corners/<c>.spice,
* specialised cells, rescap), which cost about 5 s per deck and define nothing this study instantiates.
* Every include points into the kit where it lies ({{ kit }}); nothing is copied.
* Rendered by fullrate/sim.py; tests/test_models.py holds it equal to the kit's own library.
{% for s in sections %}
.lib {{ s.name }}
.param MC_MM_SWITCH={{ s.mm }}
.param MC_PR_SWITCH={{ s.pr }}
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
{% for f in s.files %}.include {{ kit }}/{{ f }}
{% endfor %}.endl {{ s.name }}
{% endfor %}
