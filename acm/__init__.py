"""The unified current-control model (UICM) of the ACM gives a MOSFET's drain current as
I_D = I_S * (i_f - i_r), with the specific current I_S = I_SQ * W/L and the forward and
reverse inversion levels i_f, i_r set by the pinch-off voltage V_P through

    (V_P - V_S(D)) / phi_t = sqrt(1 + i_f(r)) - 2 + ln(sqrt(1 + i_f(r)) - 1)

On the kit's BSIM4 cards the source term needs a fitted slope factor n_s (about 1.5) in place
of the ideal 1.
"""
