* ses_setting: the chosen sense-enable setting, the one setting of every bench and corner.
* SES = 1 (SES0 = 1): SE rises the delay line's setting-0 delay plus 1 step (0.5 ns at tt) after
* the dummy wordline's edge. Setting 3 gave a split at SE of 424-679 mV over the five corners
* (read bench, extracted tiles, 2026-12-24) and 421-444 mV in the mismatch run at ss -40 C,
* several times the sense amp's offset; two steps fewer keep the split well above it and cut
* the charge that the precharge returns after every read (supply current, docs/failures.md).
* Tied by kit tie cells on the host's supply.
.subckt ses_setting SES0 SES1 SES2 SES3 VDD VSS
X0 SES0 VDD VSS sg13g2_tiehi
X1 SES1 VDD VSS sg13g2_tielo
X2 SES2 VDD VSS sg13g2_tielo
X3 SES3 VDD VSS sg13g2_tielo
.ends ses_setting
