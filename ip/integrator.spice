* leotrim integrator: parasitic-insensitive, non-inverting, one sampling capacitor

.include network.spice

.subckt leotrim_integrator vdd vss ibias vin ref05 ref06 ref09 ref13 p1 p1b p2 p2b pvin pvinb pdac pdacb
+ s sb d db vout trim4 trim3 trim2 trim1 trim0

* amplifier, with its trim
xota vdd vss ibias ref06 ref09 vg vout trim4 trim3 trim2 trim1 trim0 leotrim_ota

* switches and capacitors
xnet vdd vss vin ref05 ref06 ref13 p1 p1b p2 p2b pvin pvinb pdac s sb d db vg vout leotrim_network

.ends leotrim_integrator
