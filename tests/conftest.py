import pytest

from kirlo import catalog


@pytest.fixture(scope="session")
def catalog_gds(tmp_path_factory):
    """Folder holding CELL.gds of every catalogued cell, built once for the whole run."""
    folder = tmp_path_factory.mktemp("gds")
    for name in catalog.CELLS:
        canvas, _ = catalog.layout(name)
        canvas.write(folder / f"{name}.gds")
    return folder
