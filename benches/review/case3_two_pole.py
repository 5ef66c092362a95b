import numpy as np

C_IN = 5e-12
G_M1 = 2.692e-3
R_F = 450e3
G_MSF = 1 / R_F
C_L_DESIGN = 200e-15
C_LOADS = np.array([200, 250, 300, 350, 400]) * 1e-15


def poles(kappa, c_load):
    omega_u = kappa * G_M1 / C_IN
    omega_n = G_MSF / (kappa * c_load)
    return omega_u, omega_n


def phase_margin(kappa, c_load):
    omega_u, omega_n = poles(kappa, c_load)
    ratio = omega_n / omega_u
    # crossover of an integrator with one further pole, in units of omega_u
    crossing = ratio * np.sqrt((np.sqrt(1 + 4 / ratio**2) - 1) / 2)
    return np.degrees(np.arctan(ratio / crossing)), crossing * omega_u


def phase_margin_from_xi(kappa, c_load):
    xi = kappa * np.sqrt(G_M1 * c_load / (G_MSF * C_IN))
    zeta = 1 / (2 * xi)
    return np.degrees(np.arctan(2 * zeta / np.sqrt(np.sqrt(1 + 4 * zeta**4) - 2 * zeta**2))), xi


# kappa for 60 deg at the design load
# At 60 deg the second pole sits at 1.5 times the unity-gain frequency of the integrator.
kappa = np.sqrt(G_MSF * C_IN / (1.5 * G_M1 * C_L_DESIGN))
print(f"kappa = {kappa:.5f}")
print(f"gm1_ms = {G_M1 * 1e3:.3f}")
print(f"gmsf_us = {G_MSF * 1e6:.4f}")
print(f"{'c_load_ff':>10} {'xi':>8} {'fu_mhz':>8} {'fn_mhz':>8} {'fc_mhz':>8} {'pm_deg':>8} {'pm_xi_deg':>10}")
for c_load in C_LOADS:
    omega_u, omega_n = poles(kappa, c_load)
    pm, omega_c = phase_margin(kappa, c_load)
    pm_xi, xi = phase_margin_from_xi(kappa, c_load)
    print(f"{c_load * 1e15:10.0f} {xi:8.4f} {omega_u / 2 / np.pi / 1e6:8.3f} {omega_n / 2 / np.pi / 1e6:8.3f} "
          f"{omega_c / 2 / np.pi / 1e6:8.3f} {pm:8.2f} {pm_xi:10.2f}")

# kappa that restores 60 deg at the heavier load
kappa_400 = np.sqrt(G_MSF * C_IN / (1.5 * G_M1 * C_LOADS[-1]))
omega_u_400, _ = poles(kappa_400, C_LOADS[-1])
print(f"kappa_for_60deg_at_400ff = {kappa_400:.5f}")
print(f"fu_mhz_at_that_kappa = {omega_u_400 / 2 / np.pi / 1e6:.3f}")
