* run at tt, 1.2 V, 27 C
* title line of the rcn_sweep run deck of commit 28cd1bd
