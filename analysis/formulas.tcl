# Hand-analysis formulas: square law, ro = 1/(lambda*I), fT, Pelgrom, noise.
# Each proc is one textbook relation, so the tests can hold it against cases
# with closed-form answers written out in tests/analysis.test. SI units throughout.
namespace eval hand {
    variable kB 1.380649e-23
    variable gamma [expr {2.0/3.0}]   ;# long-channel thermal noise factor
}

# Saturation drain current: Id = KP/2 * W/L * Vov^2
proc hand::id_sat {kp w l vov} { expr {0.5 * $kp * $w / $l * $vov * $vov} }

# W/L that carries id at overdrive vov
proc hand::wl_for {kp id vov} { expr {2.0 * $id / ($kp * $vov * $vov)} }

# Overdrive that a W/L needs for id
proc hand::vov_for {kp wl id} { expr {sqrt(2.0 * $id / ($kp * $wl))} }

# Transconductance in saturation: gm = 2 Id / Vov
proc hand::gm {id vov} { expr {2.0 * $id / $vov} }

# Output resistance: ro = 1/(lambda * Id)
proc hand::ro {lambda id} { expr {1.0 / ($lambda * $id)} }

# Triode (small Vds) resistance: 1/(KP W/L Vov)
proc hand::r_triode {kp wl vov} { expr {1.0 / ($kp * $wl * $vov)} }

# Transit frequency: fT = gm / (2 pi Cgs), Cgs = 2/3 Cox W L
proc hand::ft {gm cgs} { expr {$gm / (2.0 * acos(-1) * $cgs)} }

# Pelgrom: relative sigma of a drain current from a device of area wl (m^2)
# with per-device coefficients avt (V m) and abeta (m): (2 sVt/Vov)^2 + sBeta^2
proc hand::sigma_id {avt abeta wl vov} {
    set svt [expr {$avt / sqrt($wl)}]
    set sb  [expr {$abeta / sqrt($wl)}]
    expr {sqrt(pow(2.0 * $svt / $vov, 2) + $sb * $sb)}
}

# Thermal drain-current noise density of one device, A/rtHz
proc hand::in_thermal {gm} {
    variable kB; variable gamma
    expr {sqrt(4.0 * $kB * 300.0 * $gamma * $gm)}
}

# Thermal current noise of a resistor, A/rtHz
proc hand::in_resistor {r} { variable kB; expr {sqrt(4.0 * $kB * 300.0 / $r)} }

# Magnitude of a first-order low-pass at f for a pole at fp
proc hand::lowpass {f fp} { expr {1.0 / sqrt(1.0 + pow($f / $fp, 2))} }

# Round a size up to the layout grid (microns)
proc hand::grid {x {g 0.05}} { format %g [format %.4f [expr {ceil($x / $g - 1e-9) * $g}]] }
