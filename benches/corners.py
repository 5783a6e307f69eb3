import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = {'tt': (1.8, 25), 'ss': (1.6, 100), 'ff': (1.95, -40)}
MODELS = 'libs.tech/combined/sky130.lib.spice'


def corner_deck(cir, corner):
    vdd, temp = CORNERS[corner]
    return '\n'.join(['%s, %s corner' % (cir, corner),
                      '.lib pdk/%s %s' % (MODELS, corner),
                      '.option num_threads=1',
                      '.param vdd=%g' % vdd,
                      '.csparam vdd={vdd}',
                      '.temp %d' % temp,
                      '.include %s' % cir,
                      '.end', ''])


def run_folder(cir, corner):
    name = os.path.splitext(os.path.relpath(cir, 'benches'))[0]
    return os.path.join(ROOT, 'build', 'benches', '%s_%s' % (name, corner))


# the decks name their files from the project root, and the models and kit cells from the link pdk
def write(cir, corner, folder):
    pdk_root = os.environ.get('PDK_ROOT')
    if not pdk_root:
        sys.exit('corners.py: PDK_ROOT is not set')
    pdk = os.path.join(pdk_root, 'sky130A')
    if not os.path.isfile(os.path.join(pdk, MODELS)):
        sys.exit('corners.py: no %s under %s' % (MODELS, pdk))
    os.makedirs(folder, exist_ok=True)
    for name, target in (('benches', os.path.join(ROOT, 'benches')), ('cdl', os.path.join(ROOT, 'cdl')),
                         ('pdk', pdk)):
        link = os.path.join(folder, name)
        if os.path.lexists(link):
            os.remove(link)
        os.symlink(target, link)
    with open(os.path.join(folder, 'deck.sp'), 'w') as deck:
        deck.write(corner_deck(cir, corner))


def run(cir, corner, folder=None):
    folder = folder or run_folder(cir, corner)
    write(cir, corner, folder)
    return subprocess.run(['nice', 'ngspice', '-b', 'deck.sp'], cwd=folder).returncode


def deck_path(argument):
    cir = os.path.relpath(os.path.abspath(argument), ROOT)
    if not cir.startswith('benches' + os.sep) or not os.path.isfile(os.path.join(ROOT, cir)):
        sys.exit('corners.py: %s is not a deck under benches/' % argument)
    return cir


if __name__ == '__main__':
    if len(sys.argv) not in (3, 4) or sys.argv[2] not in CORNERS:
        sys.exit('usage: python3 benches/corners.py <benches/.../deck.cir> <tt|ss|ff> [run folder]')
    folder = os.path.abspath(sys.argv[3]) if len(sys.argv) == 4 else None
    sys.exit(run(deck_path(sys.argv[1]), sys.argv[2], folder))
