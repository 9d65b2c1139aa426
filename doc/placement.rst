Placement scripts
=================

A driver block is laid out by its placement script, ``layout/BLOCK.py``, with the module
``myskyclassdcells.block``. The script places instances of cells that ``cells/driver.toml`` defines, draws the
block's own wires, vias, rings and port labels, and writes a Magic script. make runs it as
``python3 layout/BLOCK.py --build build/driver`` once every cell of ``cells/driver.toml`` is built, and then runs
Magic on the script it wrote, which gives ``build/driver/gds/BLOCK.gds`` and ``build/driver/mag/BLOCK.mag``. LVS
compares that layout with the netlist of the block's schematic ``xschem/BLOCK.sch``, so the instance names and the
port names of the script must be those of the schematic.

What a script is given
----------------------

A script is given one argument, ``--build``, the folder of the built cells (``build/driver`` by default), which
``arguments(prog)`` parses. Every file that the script and ``Block`` read or write lies in that folder.

.. list-table::
   :header-rows: 1

   * - File
     - Read or written
     - Use
   * - ``BUILD/mag/CELL.mag``
     - must exist
     - the cell that Magic's getcell places
   * - ``BUILD/gds/CELL.gds``
     - read
     - the cell's pins (each label on li1 to met5 with the pin shape under it), bounding box and metal shapes
   * - ``BUILD/blocks/BLOCK.tcl``
     - written
     - the Magic script: getcell for every instance, then the painted shapes, then the labels and ports
   * - ``BUILD/sizing/BLOCK.json``
     - written
     - the placement record: the ports in label order and every instance's name, cell, origin and orientation

A cell without its .mag or its GDS, a GDS that cannot be read or draws nothing, a label without a pin shape under
it and a metal shape that holds the pins of two ports all stop the script with a ``BlockError`` that names the
file.

The calls
---------

``place`` and ``instance`` take the origin in um, and widths and sizes are in um. Every coordinate that the
module returns (pins, bounding boxes, shapes) and every point given to ``wire``, ``via``, ``port`` and
``net_label`` is in nm on the 5 nm grid. Layers are Magic's names (``locali``, ``metal1`` to ``metal5``). In the
table, ``item`` is an instance that ``instance`` or ``place`` returned.

.. list-table::
   :header-rows: 1

   * - Call
     - Result
   * - ``Block(name, build)``
     - an empty block named ``name`` in the build folder
   * - ``block.instance(cell, x=0, y=0, orientation="0", name=None)``
     - the instance that ``place`` would place with the same arguments, without placing it
   * - ``block.place(cell, x, y, orientation="0", name=None)``
     - the instance placed with the cell's origin at (x, y), appended to ``block.placed`` (named CELL_N, N its
       index there, where no name is given)
   * - ``item.bbox``
     - the instance's bounding box (a ``Rect``)
   * - ``item.ports``
     - the cell's port names
   * - ``item.pin(port)``, ``item.pins(port)``
     - the port's one pin, or all its pins where the cell labels it more than once (``PinRect``: name, layer,
       rect and centre)
   * - ``item.shapes(layer)``
     - the cell's merged shapes on one metal (``Shape``: index on the layer, bbox, the rectangles it splits into,
       and the port whose pin it holds, or None)
   * - ``item.to_block(rect)``
     - a rectangle of the cell in the block's coordinates
   * - ``block.wire(layer, points, width)``
     - a Manhattan path through the points, each segment extended by half the width so that corners close
   * - ``block.via(point, lower, upper, width=None, height=None)``
     - a via stack from ``lower`` to ``upper``, each contact at least its least size and as large as width x
       height where given, with both metals around it
   * - ``via_shapes(point, lower, upper, width=None, height=None)``
     - the shapes that ``via`` paints, as (layer, rectangle)
   * - ``block.ring(kind, inner, width=None)``
     - a closed ``ptap`` or ``nwell`` ring around the rectangle ``inner``, by default as wide as the least
       contacted tap, and the ring's outer rectangle
   * - ``block.rect(layer, rect)``
     - one painted rectangle
   * - ``block.port(name, layer, point, size=0.4)``
     - a port of the block, labelled over a square of ``size`` centred at the point
   * - ``block.net_label(name, layer, point, size=0.4)``
     - a label of an inner net that is not a port, so that the extracted netlist keeps the schematic's name for a
       testbench to probe
   * - ``block.write()``
     - the Magic script and the placement record

The orientations are Magic's: ``0``, ``v`` (upside down), ``h`` (mirrored left to right) and ``180``. Pins,
bounding boxes and shapes follow the orientation. A script that needs a cell's size before it places it (to
stack rows, or to put a bounding box's corner at a point) takes it from ``instance``.

What a script must draw
-----------------------

``Block`` draws what it is asked to draw and checks neither spacing nor current, so the script answers for both.
``signoff/classd.toml`` lists every block in its library, and signoff runs DRC and LVS on the built layout.

- Rings. A guard ring around a group of instances (architecture, Layout) is drawn by the script with ``ring``.
  The cells of the bias and R1 blocks carry their own body rings, and neither script draws a ring.
- Ports. Both blocks run every port on met4 to the left edge of the block and label it there, a square of the
  wire's width at its end, in the port order of the block's subcircuit (the bias and R1 pages give the orders).
  The label order is the port order of the placement record.
- Wires. The script sizes each wire for the current it carries. ``load_limits()`` of ``myskyclassdcells.limits`` gives
  the kit's limits at the design temperature (``wire(layer)`` in mA per um of width, ``cut(layer)`` in mA per
  cut, with the kit's names ``met1`` and ``via2``). The bias block draws its supply trunks 2 um wide and its other
  trunks 0.4 um.
- Labels of probed nets. A net that a testbench probes is labelled with ``net_label``.

Example
-------

This script places two instances of a cell ``osc_mn`` (a device of ``cells/driver.toml`` with the ports D, G, S
and B and a met2 drain track along the cell) 2 um apart and joins their drains on met2, run to the left edge as
the port Y.

.. code-block:: python

   from myskyclassdcells.block import Block, arguments


   def main():
       args = arguments("layout/pair.py")
       block = Block("pair", args.build)
       box = block.instance("osc_mn").bbox
       first = block.place("osc_mn", 0, 0, name="XA")
       second = block.place("osc_mn", (first.bbox.x1 + 2000 - box.x0) / 1000, 0, name="XB")

       # drains joined and run to the left edge
       edge, y = first.bbox.x0 + 200, first.pin("D").centre[1]
       block.wire("metal2", [(edge, y), second.pin("D").centre], 0.4)
       block.port("Y", "metal2", (edge, y), 0.4)
       block.write()


   if __name__ == "__main__":
       main()

``tests/test_block.py`` runs this example with the gallery cell dev_n in place of ``osc_mn``. The existing
scripts ``layout/bias.py`` (rows above and below a routing channel of met4 trunks) and ``layout/r1.py`` (rows
and channels with a router that keeps every wire clear of the other nets' shapes) use the same calls.
