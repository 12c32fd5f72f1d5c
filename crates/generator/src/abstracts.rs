// LEF abstracts

use crate::drawing::{Drawing, Metal};
use crate::library::CellSpec;
use crate::template::Template;
use formats::{LefMacro, LefPin, LefSite};
use geometry::Point;

/// The row site that every cell stands on.
pub fn site(template: &Template) -> LefSite {
    LefSite {
        name: template.site.clone(),
        class: "CORE".to_string(),
        symmetry: "Y".to_string(),
        width: template.site_width,
        height: template.row_height,
    }
}

/// Builds the abstract of a drawn cell: its pins in the schematic's order, and every other metal as obstruction.
pub fn abstract_of(
    spec: &CellSpec,
    drawing: &Drawing,
    template: &Template,
) -> Result<LefMacro, String> {
    let mut pins = Vec::new();
    for port in spec.lef_ports() {
        let shapes: Vec<_> = drawing
            .pins
            .iter()
            .filter(|pin| pin.name == port)
            .map(|pin| (pin.metal.lef_name().to_string(), pin.rect))
            .collect();
        if shapes.is_empty() {
            return Err(format!("{}: port {port} is not drawn", spec.name));
        }
        let (direction, usage, shape) = match port {
            "VGND" => ("INOUT", "GROUND", Some("ABUTMENT")),
            "VPWR" => ("INOUT", "POWER", Some("ABUTMENT")),
            _ if spec.inputs.iter().any(|input| input == port) => ("INPUT", "SIGNAL", None),
            _ if spec.outputs.iter().any(|output| output == port) => ("OUTPUT", "SIGNAL", None),
            _ => return Err(format!("{}: port {port} has no direction", spec.name)),
        };
        pins.push(LefPin {
            name: port.to_string(),
            direction: direction.to_string(),
            usage: usage.to_string(),
            shape: shape.map(str::to_string),
            ports: shapes,
            port_polygons: Vec::new(),
        });
    }

    // List obstructions by layer, li1 first
    let mut obstructions = Vec::new();
    for metal in [Metal::Li1, Metal::Met1] {
        for (layer, rect) in &drawing.obstructions {
            if *layer == metal {
                obstructions.push((metal.lef_name().to_string(), *rect));
            }
        }
    }
    Ok(LefMacro {
        name: spec.name.clone(),
        class: "CORE".to_string(),
        origin: Point::new(0, 0),
        size: (drawing.width, drawing.height),
        site: template.site.clone(),
        symmetry: "X Y".to_string(),
        pins,
        obstructions,
        obstruction_polygons: Vec::new(),
    })
}
