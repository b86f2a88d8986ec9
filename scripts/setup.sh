#!/bin/sh
# make setup: check the machine has the flow's tools and the kit; install from
# Debian's packages what is missing and installable; name what is still missing.
set -u
# the real tools, not the timing shims the Makefile puts first on PATH (scripts/timed)
PATH=$(printf '%s' "$PATH" | tr ':' '\n' | grep -v '/scripts/timed/*$' | paste -sd: -)
missing=""
need_pkg() { # tool debian-package
    command -v "$1" >/dev/null 2>&1 && return 0
    if [ -n "$2" ] && command -v apt-get >/dev/null 2>&1; then
        echo "setup: $1 not found, installing Debian package $2"
        (apt-get install -y "$2" >/dev/null 2>&1 || { apt-get update >/dev/null 2>&1 && apt-get install -y "$2" >/dev/null 2>&1; }) || true
    fi
    command -v "$1" >/dev/null 2>&1 || missing="$missing $1"
}
need_pkg tclsh tcl8.6
need_pkg make make
need_pkg ngspice ngspice
need_pkg magic magic
need_pkg netgen netgen-lvs
need_pkg klayout klayout
need_pkg xschem ""
need_pkg openvaf ""
need_pkg flock util-linux
echo 'package require tcltest' | tclsh >/dev/null 2>&1 || missing="$missing tcltest(tcl8.6)"
: "${PDK_ROOT:=/opt/pdk}"
[ -f "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" ] || \
    missing="$missing sky130A-kit(\$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice)"
if [ -n "$missing" ]; then
    echo "setup: MISSING:$missing"
    echo "setup: install these (the kit under \$PDK_ROOT=$PDK_ROOT) and run 'make setup' again"
    exit 1
fi
echo "setup: ngspice magic netgen klayout xschem openvaf flock tclsh and $PDK_ROOT/sky130A present"
