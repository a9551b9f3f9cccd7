* ------------------------------------------------------------------------------
* sram_halfcell.sp: one half of the differential-read 10T bitcell
* ------------------------------------------------------------------------------
* IN is the opposite storage node, OUT this half's own. BLW is the bitline on
* this side's write access; BLR is the opposite bitline, which this half's read
* stack discharges when OUT is high.

.subckt sram_halfcell IN OUT BLW BLR WWL RWL VDDA VSS

* storage inverter
xpu  OUT IN VDDA VDDA sg13_lv_pmos w=0.15u l=0.30u   $ long pull-up loses the write fight at sf cold
xpd  OUT IN VSS  VSS  sg13_lv_nmos w=0.40u l=0.13u   $ wider than the access device for hold

* write access
xpg  BLW WWL OUT VSS  sg13_lv_nmos w=0.30u l=0.13u   $ beats the pull-up with 3 sigma at sf

* read stack
xra  BLR RWL rd  VSS  sg13_lv_nmos w=0.30u l=0.13u   $ read current into 16 cells of bitline
xrd  rd  OUT VSS VSS  sg13_lv_nmos w=0.30u l=0.13u   $ gated by the storage node, no disturb

.ends sram_halfcell
