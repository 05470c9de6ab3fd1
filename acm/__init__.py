"""ACM (advanced compact model) sizing for quotaref.

Hand-written. The equations follow the ACM model's unified current-control model (UICM):
a MOSFET's drain current is I_D = I_S * (i_f - i_r), with the specific current
I_S = I_SQ * W/L and the forward/reverse inversion levels i_f, i_r set by the pinch-off
voltage V_P through

    (V_P - V_S(D)) / phi_t = sqrt(1 + i_f(r)) - 2 + ln(sqrt(1 + i_f(r)) - 1)

Modules: equations (UICM, SCM PTAT voltage), pnp (V_EB from the kit's pnp card),
isq (specific-current extraction on the kit's models with ngspice), size (the sizing command).
"""
