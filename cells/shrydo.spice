* ----------------------------------------------------------------------
* shrydo.spice   top level of the Shrydo voltage doubler
* ----------------------------------------------------------------------

.include shrydo_core.spice
.include shrydo_boost.spice
.include shrydo_phase.spice
.include shrydo_vco.spice
.include shrydo_start.spice
.include shrydo_logic.spice

.subckt shrydo VIN VSS VOUT EN REFCLK READY

* start-up, well selector and run enable
XSTART VIN VSS VOUT EN VHIGH RUN RUNB VLOW shrydo_start

* pump clock and its calibration
XVCO VIN VSS RUN T4 T3 T2 T1 T0 CLK shrydo_vco
XCAL VIN VSS REFCLK CLK RUN T4 T3 T2 T1 T0 SOFT READY shrydo_logic

* phases, gate boosting and the doubler
XPHASE VIN VSS CLK SOFT VLOW GBN GBP GBS A1 A2 shrydo_phase
XBOOST VIN VSS VHIGH RUN RUNB A1 A2 GTN GTP shrydo_boost
XCORE VIN VSS VOUT VHIGH GBN GBP GBS GTN GTP shrydo_core

.ends shrydo
