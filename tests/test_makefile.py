# Makefile tests

import os
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")


@pytest.mark.parametrize("configs", ["", "signoff/phenda.limits.toml signoff/phenda_sampler.limits.toml"])
def test_signoff_without_a_configuration_fails(configs):
    # Leave out the build steps, which the check must not need
    print(f"make signoff with CONFIGS={configs!r}")
    result = subprocess.run(["make", "-o", "requirements", "-o", "all", "signoff", f"CONFIGS={configs}"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "no configuration in signoff/" in result.stdout
    assert "signoff run" not in result.stdout
