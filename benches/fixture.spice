* ==================================================================================================
* fixture.spice  ECHTRA under test with its pins and load
* ==================================================================================================

.include ../ip/echtra.spice
.include pins.spice

XDUT  vin vout vcmo vref iref pd trim0 trim1 trim2 trim3 trim4 trim5 vdd 0 echtra
