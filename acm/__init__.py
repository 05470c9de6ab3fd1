"""ACM (advanced compact model) sizing of the quotaref SCM PTAT stack. Hand-written.

The ACM's unified current-control model (UICM): a MOSFET's drain current is
I_D = I_S * (i_f - i_r), with the specific current I_S = I_SQ * W/L and the forward/reverse
inversion levels i_f, i_r set by the pinch-off voltage V_P through

    (V_P - V_S(D)) / phi_t = sqrt(1 + i_f(r)) - 2 + ln(sqrt(1 + i_f(r)) - 1)

On the kit's BSIM4 cards the source term needs a fitted slope factor n_s (~1.49) in place of
the ideal 1 (isq.py). Modules: equations (UICM, SCM middle-node voltage, alpha), isq (I_SQ and
n_s fitted on the kit's models with ngspice), pnp (V_EB from the kit's pnp card), spice
(ngspice runs), size (the sizing command, `python3 -m acm.size`).
"""
