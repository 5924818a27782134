# Power-down: the boost's switches broke the benches' operating point

**Failure.** With the boost feeds switched by PMOS on BSTB, the op of the psrr bench at slow failed
(dynamic and true gmin stepping, source stepping, then the transient op: no figure), and gmin stepping
failed at typ and fast too, where source stepping still found the op (build/hA/old/fin_psrr_*,
fin_pm_typ: pm at typ, -40 C gave no figure). The same benches' op at the parent commit converged by
dynamic gmin stepping.
**Cause.** gmin stepping starts with a large conductance from every node to ground, which pulls BSTB
low, so PMOS switches on BSTB turned the feeds on (4.6 uA more into VBN, 3.75 uA into VBC) along the
homotopy's path, and the path broke. Ops of the psrr deck at slow alone (build/hA/diag/opx): the feeds'
PMOS with their gates at VDD (always off): converges; gates at IB and drains at VDD: converges; the
units' gates switched between IB and VDD by a pass on BST and a pull-up: fails; drains through PMOS on
BSTB: fails; drains through NMOS on BST: converges without any stepping.
**Fix.** The feeds' switches are NMOS driven by BST itself (XSBF1, XSBF2), which the same stepping pulls
off. Their cost: XSBF2 passes VBC only up to ~BST - Vt. psrr at slow: op converges at once, 58.74 dB
(build/hA/fin_psrr_slow).
