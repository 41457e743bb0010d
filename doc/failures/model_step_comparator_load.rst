Short model bench without the comparator's netlist
==================================================

The first run of the model_step bench (tt, extracted) stopped in its first block run with
"unknown subckt: xcmp ... leotrim_comparator". The bench listed only the OTA and the clock
generator in its cells, since D is set and no decision is made. The gain run reuses ota_ac's own
deck, which loads the OTA output with the comparator as the integrator does, so that cell must be
netlisted too. The bench now lists all three cells, as the model bench does.
