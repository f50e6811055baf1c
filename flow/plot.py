import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout"))
from plot import draw  # noqa: E402

# diffusion, poly and the routing layers from li1 to met5
ROUTED_LAYERS = {(65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20)}

if __name__ == "__main__":
    draw(sys.argv[1], sys.argv[2], ROUTED_LAYERS, 800, 800)
