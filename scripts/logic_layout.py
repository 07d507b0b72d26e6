# picture of the routed logic for the datasheet, from the flow's GDS:
# KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -rd gds=RUN/flow/results/ihp-sg13g2/sar_logic/base/6_final.gds \
#     -rd png=doc/plots/logic_layout.png -r scripts/logic_layout.py
import os
import sys

import pya

if not os.path.isfile(gds):  # noqa: F821
    sys.exit(f'logic_layout: {gds} missing')  # noqa: F821

view = pya.LayoutView()
view.load_layout(gds, True)  # noqa: F821
view.max_hier()
view.load_layer_props(os.path.join(os.environ['KLAYOUT_PATH'], 'tech', 'sg13g2.lyp'))
view.set_config('background-color', '#ffffff')
view.zoom_fit()
view.save_image(png, 400, 400)  # noqa: F821
print(f'picture: {png}')  # noqa: F821
