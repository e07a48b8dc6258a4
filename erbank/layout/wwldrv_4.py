from .wwldrv import driver

NAME = "erbank__wwldrv_4"
SITES = 13


def build():
    return driver(NAME, SITES, fingers=4, inner=2)
