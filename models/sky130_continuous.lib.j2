* FullrateHoldStudy model entry point: the kit's corner sections without their `corners/` includes.
* Those load the legacy discrete models (corners/<c>.spice, specialised cells), which cost about 5 s per
* deck and define nothing this study instantiates (nfet_01v8, nfet_01v8_lvt, pfet_01v8_lvt, res_high_po
* and its fixed-width wrappers, cap_mim_m3_1, junction diodes all come from continuous/ and rescap/).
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
