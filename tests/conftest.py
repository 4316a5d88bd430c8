import dataclasses
import importlib.util
from pathlib import Path

import pytest

from menwil import config, sizing

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def root():
    return ROOT


@pytest.fixture
def cases():
    return ROOT / "tests" / "cases"


@pytest.fixture(scope="session")
def sized():
    """The product with its front end as the sizing step sets it, and the sizing result."""
    product = config.load(ROOT / "configs" / "adc10.toml")
    result = sizing.size(product)
    return dataclasses.replace(product, front=result.front), result


@pytest.fixture(scope="session")
def load_bench():
    """A bench script of benches/ loaded as a module, so its functions can be tested alone."""
    def load(name):
        spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        return module

    return load


@pytest.fixture
def values_csv():
    """Writes a values.csv as signoff does, from (row, where, value) lines."""
    def write(path, lines):
        path.write_text("row,where,value,unit,netlist\n"
                        + "".join(f"{row},{where},{value},V,schematic\n" for row, where, value in lines))
        return path

    return write
