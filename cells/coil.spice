* ==========================================================================
* coil.spice  pi model of the 1.0 nH tank coil
* ==========================================================================

* The kit has no inductor model, so this cell stays outside every drawn
* block. Series loss gives Q = 10 at 4 GHz, and each side sees the
* substrate through its oxide and spreading resistance.

.subckt coil tank_p tank_n vss

* series branch
Lseries  tank_p   mid      1.0n
Rseries  mid      tank_n   2.5

* substrate, each side
Coxp     tank_p   subp     30f
Rsubp    subp     vss      1k
Coxn     tank_n   subn     30f
Rsubn    subn     vss      1k

.ends coil
