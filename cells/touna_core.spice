.subckt touna_core VIN GND DVDD VREF VOUT FB SENSE BIAS_EN RAMP_EN HANDOVER BIAS_OK UV_OK OUT_OK
* FB is the divider tap and SENSE the amplifier input; touna joins them, and the loop bench opens them for its probe

* level shifters
XSHIFTBIAS DVDD VIN GND BIAS_EN BIAS_EN_H BIAS_EN_HB touna_levelshift
XSHIFTRAMP DVDD VIN GND RAMP_EN RAMP_EN_H RAMP_EN_HB touna_levelshift
XSHIFTHAND DVDD VIN GND HANDOVER HANDOVER_H HANDOVER_HB touna_levelshift

* bias and reference path
XBIAS VIN GND DVDD VREF BIAS_EN_H BIAS_EN_HB PBIAS NBIAS BIAS_OK touna_bias
XSOFT VIN GND VREF SS RAMP_EN_H RAMP_EN_HB HANDOVER_H HANDOVER_HB touna_softstart

* lockout and power-good
XUVLO VIN GND DVDD VREF BIAS_EN_H BIAS_EN_HB PBIAS NBIAS UV_OK touna_uvlo
XPGOOD VIN GND DVDD VREF TAP BIAS_EN_H BIAS_EN_HB PBIAS NBIAS OUT_OK touna_pgood

* error amplifier and compensation
XOTA VIN GND SENSE SS EAO PBIAS NBIAS touna_ota
XCOMP EAO VIN GND touna_comp

* gate buffer and pass device
XBUF VIN GND EAO PG PBIAS RAMP_EN_H touna_buffer
XPASS VIN PG VOUT FB TAP GND touna_pass

* wire loads
* PBIAS and NBIAS run to the amplifier and the buffer, SENSE from the divider across the pass device
CWPBIAS PBIAS VIN 60f
CWNBIAS NBIAS GND 40f
CWSENSE SENSE GND 40f
CWSS SS GND 20f
CWEAO EAO GND 15f
.ends touna_core
