# Bridge: well selector dead zone (review case on the self-driven selector)

Cause: a self-driven selector gated by VOUT conducts only once AC_x > VOUT + |Vtp|, so while AC_x rose the well
stayed near VOUT, the off switch (gate = well) saw Vsg up to |Vtp| and leaked: the current limit had a ~30 mA
floor at 5.0 V with VOUT held at 3.3 V (bench benches/blocks/bridge_driver_ilim.sp), so 0.5 mA could not regulate.
Fix: the ac_x -> well selector is gated by vsel = VOUT - Vsg of a small PMOS diode, so it conducts from
AC_x ~ VOUT on; a PMOS tie (MX) also holds the well on the switch's own source while the switch is on, and 20 pF
of MIM decouples each well.
