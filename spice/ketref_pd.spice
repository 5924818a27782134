* ketref_pd: power-down control: EN buffered into ENI/ENB, the pull-downs of VOTA and the references. The wake-up's
* aids are in ketref_ota, each ended by the state it waits for (no timer here: doc/notes/pd-wake-state.md).
.subckt ketref_pd VDD VSS EN ENI ENB VOTA VRHIGH VRMID VRLOW
* --- EN's buffer: ENB = not EN, ENI = not ENB ---
XNB ENB EN  VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XPB ENB EN  VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XNI ENI ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XPI ENI ENB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
* --- pull-downs to VSS while EN is low, 0.3u/0.13u: ~60 uA at slow with 0.8 V across, so each empties
*     its node's 20 pF (VOTA: the ladder's Cu) in ~0.3 us, and 0.56 nA of leakage at fast, 95 C with
*     0.8 V across in normal mode (1u/1u leaked 13 nA: the ff model's long devices leak more than its
*     short ones); on a buffer's output (~1 kOhm) that is < 1 uV ---
XNO VOTA   ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XNH VRHIGH ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XNM VRMID  ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XNL VRLOW  ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends ketref_pd
