"""CCII port equations: the class-A matrix, the drawn class-AB cell and the macromodel."""

import numpy as np


def class_a_matrix(gmn, gdsn, gmp, gdsp, gby1, gby2, gbx, gbz):
    """Hybrid matrix of the class-A CCII, CCII thesis eq. 3.9.

    Rows give (i_y, v_x, i_z) from (v_y, i_x, v_z), currents taken into the
    ports. M1 and M2 are the NMOS mirror (gmn, gdsn), M3 and M4 the PMOS pair
    whose source follower M4 drives X (gmp, gdsp). gby1, gby2, gbx and gbz are
    the output conductances of the bias sources at Y, at the gate of M4, at X
    and at Z.
    """
    return np.array([
        [gby1 + gby2, 0.0, 0.0],
        [1 - (gdsp + gbx + gby2) / gmp, 1 / gmp, 0.0],
        [-gbx, 1 - gbx / gmp - gdsn / gmn, gdsn + gbz],
    ])
