.subckt touna_softstart VIN GND VREF SS RAMP_EN RAMP_ENB HANDOVER HANDOVERB
XBODY VIN GND VREF SS RAMP_EN RAMP_ENB HANDOVER HANDOVERB SENSE SENSE touna_softstart_body
.ends touna_softstart
