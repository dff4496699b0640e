Threshold-shift model
=====================

``arbti/nbti.py`` turns a mission profile into the threshold shift of each PMOS. It evaluates
the reaction-diffusion closed-form upper bound of equation (1) of "Assessment of Circuit
Optimization Techniques Under NBTI" (section "NBTI model"), reads the PMOS \|V_th\| and t_ox
through ngspice, and returns the shift together with every input and intermediate, so that an
aged netlist can name what it carries. This page describes the model and writes out the hand
calculation that ``tests/test_nbti.py`` pins.

Interface
---------

.. list-table::
   :header-rows: 1

   * - call
     - returns
   * - ``load_parameter_set(name, n=None, folder=SETS)``
     - ``ParameterSet`` from ``data/nbti/<name>.toml``
   * - ``load_profile(name, folder=PROFILES)``
     - ``Profile`` from ``data/profiles/<name>.toml``
   * - ``duty(profile, pin=None)``
     - ω = 1 − P(pin = 1)
   * - ``shift_terms(vth, tox, vgs, kelvin, seconds, duty, period, parameters)``
     - dict with ``shift`` (V) and every intermediate
   * - ``threshold_shift(...)``
     - the shift alone, same arguments
   * - ``pmos_threshold(flavour, process, temperature_C, vdd)``
     - ``Threshold``: \|V_th\| (V), t_ox (nm), run key
   * - ``device_shift(flavour_name, process, profile, parameter_set, pin=None)``
     - ``Shift``: the shift, its inputs and run key, and ``comment()`` for the netlist

Lengths are in nm throughout, because the fitted constants are. A shift is a magnitude in volts,
and the netlist writer applies it with the sign that slows the PMOS.

Model
-----

For a duty cycle ω below 1 the shift after a time t under the profile is

.. math::

   \Delta V_{th} = \left( \frac{\sqrt{K_v^2 T_{clk} \omega}}{1 - \beta_t^{1/2n}} \right)^{2n},
   \qquad
   \beta_t = 1 - \frac{2 \xi_1 t_e + \sqrt{\xi_2 C (1 - \omega) T_{clk}}}{2 t_{ox} + \sqrt{C t}}

.. math::

   K_v = \left( \frac{q t_{ox}}{\varepsilon_{ox}} \right)^3 K^2 \frac{\varepsilon_{ox}}{t_{ox}}
         (V_{gs} - V_{th}) \sqrt{C} \exp\left( \frac{2 E_{ox}}{E_0} \right),
   \qquad
   E_{ox} = \frac{V_{gs} - V_{th}}{t_{ox}},
   \qquad
   C = \frac{\exp(-E_a / kT)}{T_0}

with ε_ox = 3.453133e-11 F/m, which we use as 3.453133e-20 F/nm. C is in nm²/s, so t_ox and
t_e must be in nm wherever they meet it. The overdrive V_gs − V_th is the stress supply minus
the PMOS \|V_th\|. We compute 1 − β_t^(1/2n) through ``log1p`` and ``expm1``, because β_t lies
within 1e-4 of 1 at ten years and the plain power loses digits there.

The fitted K does not close the units of the product, so we quote K_v in the unit that makes
(K_v² t)^n a voltage, V^(1/2n) s^(−1/2).

At long times 1 − β_t^(1/2n) falls as 1/√(Ct), so the bracket grows as √t and the shift as
t^n, that is t^(1/6) for the H2 model and t^(1/4) for the H model. The slope
d ln ΔV_th / d ln t therefore tends to n, not 2n.

Constant stress
~~~~~~~~~~~~~~~

Equation (1) describes alternating stress and recovery. An input parked low for the whole life
(P(X = 1) = 0, so ω = 1) has no period, yet equation (1) still depends on T_clk there and gives
only about 187 mV for ``01v8``. At ω = 1 exactly we therefore use the static
reaction-diffusion form with the same parameter set,

.. math::

   \Delta V_{th} = (K_v^2 t)^n

which does not depend on T_clk. The closed form is discontinuous at this point, and that is a
known property of it, not a fault of the implementation. For ``01v8`` with ``rd-predictive``,
ω = 1 − 1e-9 gives 0.1874256 V and ω = 1 gives 0.6518166 V. A profile that marks an input as
almost always low gets the alternating value, so such an input should be given a probability of
exactly 0 when it is truly static.

The alternating form also depends on T_clk at ω = 0.5. For ``01v8`` it gives 77.4 mV at 0.1 ms,
165.0 mV at 10 ms and 325.0 mV at 1 s, so T_clk is a profile input to choose with care.

Below one period the alternating form has no meaning. Equation (1) bounds the shift after many
stress and recovery periods, and a lifetime shorter than T_clk enters only through β_t, so the
``01v8`` shift stays at 10.33 to 10.34 mV whatever the lifetime. A profile whose lifetime is
shorter than its period is therefore refused, unless its duty is 1, where the static form grows
with the lifetime as it should.

Parameter sets
~~~~~~~~~~~~~~

The bracket is raised to the power 2n, so a set of constants gives volts for one n only. Each
set declares the n it was fitted for and the unit of each constant, and the loader refuses
another n and any other unit.

==================  =====  ==========================================================================
set                 n      source
==================  =====  ==========================================================================
``rd-predictive``   1/6    the predictive NBTI model cited as reference [14] by "Combined Impact of
                           BTI and Temperature Effect Inversion on Circuit Performance" (II.C)
``rd-h-matched``    1/4    ``rd-predictive`` with K rescaled, written by
                           ``scripts/derive_rd_h_matched.py``
==================  =====  ==========================================================================

The constants of ``rd-predictive`` are Ea = 0.49 eV, E0 = 0.335 V/nm,
K = 8e4 s^-0.25 C^-0.5 nm^-2, ξ1 = 0.9, ξ2 = 0.5, T0 = 1e-8 s/nm² and t_e = t_ox. Used with
n = 1/4 unchanged they would give 82.1 mV instead of 165.0 mV on ``01v8``, which is why the
loader refuses it.

For ``rd-h-matched`` K_v grows as K², so the shift grows as K^(4n), which is K itself for
n = 1/4. The script reads \|V_th\| and t_ox of the ``01v8`` PMOS at tt through ngspice, evaluates
``rd-predictive`` and the unscaled n = 1/4 shift under the default profile, and sets
K = 8e4 × 0.1650388 / 0.08211374 = 160790.43 s^-0.25 C^-0.5 nm^-2. It then evaluates the new set
and stops unless the two shifts agree to 1e-12. The sets agree at that one point only. They differ
in their time slope, on the other flavours and at ω = 1.

Mission profile
~~~~~~~~~~~~~~~

==========================  ================  ==============================================
field of ``ten-year-105C``  value             meaning
==========================  ================  ==============================================
``years``                   10                years of 365.25 days, t = 3.15576e8 s
``temperature``             105               °C during stress, T = 378.15 K
``vdd``                     ``"nominal"``     the flavour's nominal Vdd (or a value in V)
``period``                  0.01              T_clk in s
``probability``             0.5               P(X = 1) of every input
``[inputs]``                empty             per-input P(X = 1), by pin name
``suffix``                  ``nbti10y``       ends aged corner names, ``tt_025C_1v80_nbti10y``
==========================  ================  ==============================================

A PMOS whose gate is driven by X is under stress while X is low, so its duty cycle is
1 − P(X = 1). A probability or duty outside [0, 1], by any amount, is an error.

The suffix is a plain word of lowercase letters and digits, and the aged form of a corner is the
corner's name, ``_`` and the suffix. Two profiles in one folder may not share a suffix, because
both would write the same aged corner. Loading either of them is an error that names both files.

The sky130 models cover −40 °C to 125 °C. A stress temperature outside that range, or a stress
supply above the flavour's highest fit supply (``fit_vdd`` in ``data/flavours.toml``), still gives a
shift, but its comment ends in a model-extrapolation remark that the command's output, the aged
netlist, the Liberty header and the reports carry. A temperature at or below absolute zero is
refused when the profile is read, and so is a corner's.

Hand calculation
----------------

We take one point per flavour at tt under the default profile, for both sets. The PMOS \|V_th\|
comes from the ``pmos_op.sp`` deck at V_gs = −Vdd and V_ds = −0.05 V, 105 °C, on the flavour's
PMOS at its W and L, as ngspice's ``@m.xp.m<model>[vth]``. The oxide thickness is the model card's
``toxe`` from ``showmod``, converted from m to nm.

Quantities shared by all flavours:

=====================================  ==================
quantity                               value
=====================================  ==================
T                                      378.15 K
t                                      3.15576e8 s
kT                                     0.03258645 eV
C = exp(−Ea/kT) / T0                   29.48123 nm²/s
√(C t)                                 96455.01 nm
√(ξ2 C (1 − ω) T_clk)                  0.2714831 nm
√(T_clk ω)                             0.07071068 s^(1/2)
=====================================  ==================

Inputs and the terms that do not depend on n:

=====================================  ==============  ==============  ==============  ==============
quantity                               ``01v8``        ``01v8_lvt``    ``01v8_hvt``    ``g5v0d10v5``
=====================================  ==============  ==============  ==============  ==============
PMOS W / L (µm)                        1.00 / 0.15     1.00 / 0.35     1.00 / 0.15     1.50 / 0.50
stress Vdd = V_gs (V)                  1.80            1.80            1.80            3.30
\|V_th\| from ngspice (V)              0.5516848       0.1217809       0.6936105       0.7431116
t_ox = toxe from ngspice (nm)          4.23            4.23            4.23            11.75
overdrive V_gs − \|V_th\| (V)          1.248315        1.678219        1.106390        2.556888
E_ox (V/nm)                            0.2951100       0.3967421       0.2615578       0.2176075
exp(2 E_ox / E0)                       5.823204        10.68253        4.766151        3.666177
(q t_ox / ε_ox)³ (V³ nm⁶)              7559.836        7559.836        7559.836        162033.5
ε_ox / t_ox (F/nm²)                    8.163435e-21    8.163435e-21    8.163435e-21    2.938837e-21
2 ξ1 t_e + √(ξ2 C (1 − ω) T_clk) (nm)  7.885483        7.885483        7.885483        21.42148
2 t_ox + √(C t) (nm)                   96463.47        96463.47        96463.47        96478.51
1 − β_t                                8.174579e-05    8.174579e-05    8.174579e-05    2.220337e-04
=====================================  ==============  ==============  ==============  ==============

``rd-predictive``, n = 1/6, K = 8e4:

=====================================  ==============  ==============  ==============  ==============
quantity                               ``01v8``        ``01v8_lvt``    ``01v8_hvt``    ``g5v0d10v5``
=====================================  ==============  ==============  ==============  ==============
K_v (V³ s^(−1/2))                      1.558922e-05    3.844686e-05    1.130873e-05    1.551166e-04
1 − β_t³                               2.452173e-04    2.452173e-04    2.452173e-04    6.659533e-04
bracket (V³)                           4.495295e-03    1.108651e-02    3.260978e-03    1.647023e-02
**ΔV_th (V)**                          **0.1650388**   **0.2229795**   **0.1482914**   **0.2544289**
static ΔV_th at ω = 1 (V)              0.6518166       0.8806519       0.5856732       1.401964
=====================================  ==============  ==============  ==============  ==============

``rd-h-matched``, n = 1/4, K = 160790.43:

=====================================  ==============  ==============  ==============  ==============
quantity                               ``01v8``        ``01v8_lvt``    ``01v8_hvt``    ``g5v0d10v5``
=====================================  ==============  ==============  ==============  ==============
K_v (V² s^(−1/2))                      6.297451e-05    1.553107e-04    4.568298e-05    6.266120e-04
1 − β_t²                               1.634849e-04    1.634849e-04    1.634849e-04    4.440181e-04
bracket (V²)                           2.723781e-02    6.717514e-02    1.975885e-02    9.978908e-02
**ΔV_th (V)**                          **0.1650388**   **0.2591817**   **0.1405662**   **0.3158941**
static ΔV_th at ω = 1 (V)              1.057690        1.661027        0.9008515       3.336379
=====================================  ==============  ==============  ==============  ==============

The design review found about 165 mV for ``01v8`` and about 254 mV for ``g5v0d10v5`` at 3.3 V.
Our 165.0 mV and 254.4 mV agree with both.

At the ss corner
~~~~~~~~~~~~~~~~

An ss library ages by the ss device, so the shift of its aged netlists takes the \|V_th\| of the ss
PMOS at the stress temperature. The profile, the stress supply and t_ox stay as at tt, and so do
C, √(C t) and 1 − β_t. For ``01v8`` under ``rd-predictive``:

=====================================  ==============  ==============
quantity                               tt              ss
=====================================  ==============  ==============
\|V_th\| from ngspice at 105 °C (V)    0.5516848       0.6053859
overdrive V_gs − \|V_th\| (V)          1.248315        1.194614
E_ox (V/nm)                            0.2951100       0.2824147
exp(2 E_ox / E0)                       5.823204        5.398158
K_v (V³ s^(−1/2))                      1.558922e-05    1.382965e-05
bracket (V³)                           4.495295e-03    3.987908e-03
**ΔV_th (V)**                          **0.1650388**   **0.1585800**
share of the overdrive                 13.2 %          13.3 %
=====================================  ==============  ==============

The two shifts lie 4 % apart, so a netlist at ss that carried the tt \|V_th\| would miss the test
by four orders of magnitude more than its tolerance of 1e-6.

Under ``rd-predictive`` each shift is a small share of its overdrive: 13.2 % for ``01v8``,
13.3 % for ``01v8_lvt``, 13.4 % for ``01v8_hvt`` and 10.0 % for ``g5v0d10v5``. The cells report
names any flavour at 40 % or more, where the first-order delay relation no longer holds.

Properties to keep in mind
--------------------------

The ``01v8_lvt`` PMOS has \|V_th\| = 0.122 V at 105 °C (0.283 V at 27 °C), so its overdrive and
its shift are the largest of the 1.8 V flavours.

The static form is not bounded by the overdrive. With ``rd-h-matched`` it gives 3.34 V on
``g5v0d10v5``, above the 2.56 V overdrive, and 1.661 V on ``01v8_lvt``, just under its 1.678 V.
A shift at or above the overdrive V_gs − \|V_th\| would leave the stressed PMOS with no
channel, so ``shift_terms`` refuses it in either form, and ``device_shift`` adds the flavour, the
PMOS model, the gate pin, the profile and the parameter set to the error. The static case above
fails on ``g5v0d10v5`` and passes on ``01v8_lvt``, 17.2 mV below the limit. A constant or t_e that
is nan or inf is refused when the set is read, since it would pass every later comparison.

A shift below the overdrive can still be most of it. Where it passes half the overdrive, the shift's
comment and the ``shift`` command say so beside any extrapolation remark (a profile at 400 °C gives
1.603 V on ``01v8`` against an overdrive of 1.661 V).
