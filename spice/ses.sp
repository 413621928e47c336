* ses_setting: the chosen sense-enable setting, the one setting of every bench and corner.
* SES = 3 (SES1 SES0 = 1): SE rises the delay line's setting-0 delay plus 3 steps (0.5 ns each
* at tt) after the dummy wordline's edge. Tied by kit tie cells on the host's supply.
.subckt ses_setting SES0 SES1 SES2 SES3 VDD VSS
X0 SES0 VDD VSS sg13g2_tiehi
X1 SES1 VDD VSS sg13g2_tiehi
X2 SES2 VDD VSS sg13g2_tielo
X3 SES3 VDD VSS sg13g2_tielo
.ends ses_setting
