"""Bias study of the nq_gm input quad after the thesis's g_ac/P_diss optimisation."""
