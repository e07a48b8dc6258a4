from .wwldrv import driver

NAME = "erbank__wwldrv_2"
SITES = 8


def build():
    return driver(NAME, SITES, fingers=2, inner=1)
