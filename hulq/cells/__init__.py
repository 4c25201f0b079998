from . import cm, pair

GENERATORS = {
    pair.NAME: pair,
    cm.NAME: cm,
}
