* CELL CURRENTS
* Each line has a bench current that a PMOS passes while SAE is low and an NMOS spills to the
* bench supply once SAE rises, so the current stops at SAE as a cell's does when the wordline
* falls. The icell_* sources are written per run.
xpass_inp0 cell_inp0 sae inp0 vbench sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xspill_inp0 vbench sae cell_inp0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xpass_inn0 cell_inn0 sae inn0 vbench sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xspill_inn0 vbench sae cell_inn0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xpass_inp1 cell_inp1 sae inp1 vbench sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xspill_inp1 vbench sae cell_inp1 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xpass_inn1 cell_inn1 sae inn1 vbench sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xspill_inn1 vbench sae cell_inn1 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xpass_inp2 cell_inp2 sae inp2 vbench sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xspill_inp2 vbench sae cell_inp2 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xpass_inn2 cell_inn2 sae inn2 vbench sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xspill_inn2 vbench sae cell_inn2 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xpass_inp3 cell_inp3 sae inp3 vbench sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xspill_inp3 vbench sae cell_inp3 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xpass_inn3 cell_inn3 sae inn3 vbench sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xspill_inn3 vbench sae cell_inn3 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
