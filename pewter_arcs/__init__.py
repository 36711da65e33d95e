"""pewter-arcs: ASAP7 sequential cells characterised from their netlists with ngspice."""
