* run at tt, 1.2 V, 27 C
* title line of an rcn_sweep run deck (tt, extracted)
