* ketref_pd: power-down control: EN buffered into ENI/ENB, the bias filters' start-up boost BST, the pull-downs of VOTA and the references.
.subckt ketref_pd VDD VSS EN ENI ENB BST VOTA VRHIGH VRMID VRLOW
* --- EN's buffer: ENB = not EN, ENI = not ENB ---
XNB ENB EN  VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XPB ENB EN  VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XNI ENI ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XPI ENI ENB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
* --- start-up boost: not built yet, BST held low ---
XNS BST VDD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
* --- pull-downs to VSS while EN is low ---
XNO VOTA   ENB VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
XNH VRHIGH ENB VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
XNM VRMID  ENB VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
XNL VRLOW  ENB VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
.ends ketref_pd
