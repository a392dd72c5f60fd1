"""Sontank measurement code: pad de-embedding and one-port figures.

Modules:
    errors   -- the exceptions every input or figure check raises
    wrdata   -- ngspice `wrdata` S11 files to Touchstone .s1p
    deembed  -- GSG pad model, Touchstone reading, open-short and chain
                (ABCD) de-embedding
    oneport  -- L, Q, self-resonance, Qmax, Lmax and S11 from an impedance
"""
