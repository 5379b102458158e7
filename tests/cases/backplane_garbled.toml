# ==============================================================================
# backplane_garbled.toml   backplane with an unreadable skin resistance
# ==============================================================================

# Trace, one leg of the pair; the legs are uncoupled
[line]
length          = 1.2         # m, connector to connector
impedance       = 50.0        # ohm, 100 ohm differential
permittivity    = 4.0         # FR-4, relative, so 6.67 ns/m
loss_tangent    = 0.02        # FR-4 near 1 GHz
resistance_dc   = 8.0         # ohm/m, 125 um x 17 um copper
resistance_skin = 3.276e-3x   # ohm/(m sqrt(Hz)), set for 14 dB at 800 MHz

# Connector at each end, series L split around a shunt C
[connector]
inductance      = 0.8e-9      # H, whole series inductance
capacitance     = 0.5e-12     # F, pads and vias

# Lumped fit of the trace loss
[ladder]
sections        = 12          # each R, one R-L pair in series, one R-C in shunt
corners         = 6           # branch corners, stepped through the sections
fit_start       = 10e6        # Hz
fit_stop        = 5e9         # Hz, above the pulse edge content

# Measurement
[system]
termination     = 50.0        # ohm, each side
frequency       = 800e6       # Hz, half the bit rate
