# rd-predictive with K = 1e200, finite but past what equation (1) can square.

source = """The predictive NBTI model of "The Impact of NBTI Effect on Combinational Circuit: \
Modeling, Simulation, and Analysis" (IEEE Transactions on VLSI Systems, vol. 18, no. 2, 2010), \
cited as reference [14] by "Combined Impact of BTI and Temperature Effect Inversion on Circuit \
Performance" (section II.C)."""

# Equation (1) gives volts for this n only.
n = "1/6"

[constants]
Ea = 0.49          # activation energy
E0 = 0.335         # field constant
K = 1.0e200        # stress prefactor, squared past the float range
xi1 = 0.9          # recovery constant
xi2 = 0.5          # recovery constant
T0 = 1.0e-8        # time constant of C = exp(-Ea/kT)/T0
t_e = "t_ox"       # recovery length, here the oxide thickness

[units]
Ea = "eV"
E0 = "V/nm"
K = "s^-0.25 C^-0.5 nm^-2"
xi1 = "1"
xi2 = "1"
T0 = "s/nm^2"
t_e = "nm"
