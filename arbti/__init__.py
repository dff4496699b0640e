"""arbti: NBTI ageing derates for sky130."""
