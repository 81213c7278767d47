* AUTERN model bench, drive block run
* ------------------------------------------------------------------
* model_drive.spice: driver chain into the switch gate, drain at 0 V
* ------------------------------------------------------------------
.include ../cells/autern_pa.spice
.include board.spice
.include trim_code.spice

* ---- timeline (s)
.param t_rel = 1n
.param t_car = 3n
.param t_pd  = 1
.include pins.spice
.include on_state.spice

* ---- macro, drain held at 0 V
* The whole macro is placed so that the top's wire loads are the same as in every bench.
Xpa IN PD PDG TRIM3 TRIM2 TRIM1 TRIM0 DRAIN VPA VMOD
+ SEG15 SEG14 SEG13 SEG12 SEG11 SEG10 SEG9 SEG8 SEG7 SEG6 SEG5 SEG4 SEG3 SEG2 SEG1 SEG0 BLEED PD_INT
+ VDDL VDDG VDDS 0 autern_pa
Vdrain DRAIN 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xpa.g) v(in) v(vddg_s) v(vddl_s) vvddg#branch vvddl#branch
* 12 ns of settling after the carrier starts, 8 whole cycles from 15 ns to 35 ns, then 2 ns for the last fall
tran 2p 37n 0 5p
let g = v(xpa.g)
let in = v(in)
let i_vddg = -vvddg#branch
let i_vddl = -vvddl#branch
let v_vddg = v(vddg_s)
let v_vddl = v(vddl_s)
* read by model/params.py
wrdata drive_wave.txt g in i_vddg i_vddl v_vddg v_vddl
echo "t_start_s 15e-9" > drive_scalars.txt
echo "t_stop_s 35e-9" >> drive_scalars.txt
echo "t_car_s 3e-9" >> drive_scalars.txt
.endc
.end
