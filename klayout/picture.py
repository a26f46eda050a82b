# Layout picture for the guides

import os

import pya


def arguments():
    source = globals().get("gds")
    target = globals().get("out")
    if not source or not target:
        raise ValueError("give -rd gds=FILE -rd out=FILE.png")
    if not os.path.isfile(source):
        raise FileNotFoundError(f"{source}: no such layout")
    width, height = (int(value) for value in str(globals().get("size", "1200,1600")).split(","))
    return source, target, width, height


def main():
    source, target, width, height = arguments()
    view = pya.LayoutView()
    view.load_layout(source, 0)

    # The kit's layer colours, looked up beside the technology
    props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.isfile(props):
        raise FileNotFoundError(f"{props}: the kit's layer properties are missing")
    view.load_layer_props(props)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(target, width, height)
    print(f"wrote {target} from {source}")


main()
