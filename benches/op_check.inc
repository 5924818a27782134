* Writes the operating point (references, supply current) that tools/post.py checks before an .ac or .noise figure (DR9).
let op_vrhigh = v(vrhigh)
let op_vrmid = v(vrmid)
let op_vrlow = v(vrlow)
let op_ivdd = -i(vdd)
echo "vrhigh $&op_vrhigh" > op.txt
echo "vrmid $&op_vrmid" >> op.txt
echo "vrlow $&op_vrlow" >> op.txt
echo "i_vdd $&op_ivdd" >> op.txt
