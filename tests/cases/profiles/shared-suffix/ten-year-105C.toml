# Default mission profile: ten years of stress at 105 °C and the flavour's nominal supply.

suffix = "nbti10y"       # aged corner names end in it, as in tt_025C_1v80_nbti10y
years = 10.0             # years of 365.25 days
temperature = 105.0      # °C during stress
vdd = "nominal"          # stress supply: the flavour's nominal Vdd, or a value in V
period = 0.01            # T_clk, s
probability = 0.5        # P(X = 1) of every input without an override

# Per-input signal probabilities P(X = 1), by pin name.
[inputs]
