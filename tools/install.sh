#!/usr/bin/env bash
# Installs the Debian packages that arnica-slew uses, and checks for the tools that come with the machine image.
set -euo pipefail

missing=()
for tool in make tclsh rsync stdbuf xvfb-run; do
  command -v "$tool" >/dev/null || missing+=("$tool")
done
# ImageMagick's own convert, which a stand-in earlier on PATH can hide
[ -x /usr/bin/convert ] || missing+=(imagemagick)
command -v gnuplot >/dev/null || missing+=(gnuplot)
if [ ${#missing[@]} -gt 0 ]; then
  apt-get update -qq
  apt-get install -y -qq make tcl rsync coreutils xvfb xauth imagemagick gnuplot-nox
fi

# xschem, ngspice, Magic, OpenVAF, signoff and the kit are not served by a registry, so their absence stops the build.
for tool in xschem ngspice magic openvaf signoff; do
  command -v "$tool" >/dev/null || { echo "install: $tool is not on PATH"; exit 1; }
done
[ -d "${PDK_ROOT:-}/sky130A" ] || { echo "install: no sky130A kit under PDK_ROOT"; exit 1; }
mkdir -p "$HOME/.xschem"
