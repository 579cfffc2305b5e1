#!/usr/bin/env bash
# The Debian packages the project calls, installed with apt-get when their command is missing; a present
# command is left as it is (idempotent). Run by .ci/run before anything else; one line per package set.
#   APT_GET   the package manager to call (default apt-get; tests/test_ci.py passes a stand-in)
#   SUDO      prefix when not root (default sudo)
# Exit 2 naming the packages when the install fails or a command is still missing afterwards.
set -u
# command:package, for every command the Makefile, .ci/run and the tests call that Debian serves
DEBIAN_COMMANDS="make:make git:git iverilog:iverilog vvp:iverilog md5sum:coreutils nproc:coreutils taskset:util-linux"
APT_GET=${APT_GET:-apt-get}

missing_packages() {
  local pair out=""
  for pair in $DEBIAN_COMMANDS; do
    command -v "${pair%%:*}" >/dev/null 2>&1 || out="$out ${pair#*:}"
  done
  [ -n "$out" ] && printf '%s\n' $out | sort -u | tr '\n' ' '
  return 0
}

missing=$(missing_packages)
if [ -z "$missing" ]; then
  echo "Debian packages: every command present (${DEBIAN_COMMANDS// /, })"
  exit 0
fi
prefix=""
[ "$(id -u)" -eq 0 ] || prefix=${SUDO-sudo}
echo "installing Debian packages: $missing"
$prefix "$APT_GET" update -qq && \
  $prefix env DEBIAN_FRONTEND=noninteractive "$APT_GET" install -y -qq --no-install-recommends $missing || {
    echo "error: $APT_GET could not install: $missing"; exit 2; }
still=$(missing_packages)
if [ -n "$still" ]; then
  echo "error: after installing, commands of these packages are still missing: $still"
  exit 2
fi
echo "installed: $missing"
