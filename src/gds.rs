use crate::geom::{Nm, Point, Rect};
use crate::tech::Layer;
use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};
use std::path::Path;

#[derive(Clone, Debug, PartialEq)]
pub struct Label {
    pub layer: Layer,
    pub text: String,
    pub at: Point,
}

/// Flat cell
#[derive(Clone, Debug, Default)]
pub struct Cell {
    pub name: String,
    pub shapes: Vec<(Layer, Rect)>,
    pub labels: Vec<Label>,
}

impl Cell {
    pub fn new(name: &str) -> Self {
        Cell { name: name.into(), ..Default::default() }
    }

    pub fn rect(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push((layer, rect));
    }

    pub fn label(&mut self, layer: Layer, text: &str, at: Point) {
        self.labels.push(Label { layer, text: text.into(), at });
    }

    pub fn append(&mut self, other: &Cell) {
        self.shapes.extend(other.shapes.iter().copied());
        self.labels.extend(other.labels.iter().cloned());
    }

    /// Moved by dx, dy
    pub fn translated(&self, dx: Nm, dy: Nm) -> Cell {
        let shapes = self.shapes.iter().map(|(layer, rect)| (*layer, rect.translate(dx, dy))).collect();
        let labels = self.labels.iter().map(|label| Label { at: Point::new(label.at.x + dx, label.at.y + dy), ..label.clone() }).collect();
        Cell { name: self.name.clone(), shapes, labels }
    }

    pub fn on(&self, layer: Layer) -> impl Iterator<Item = &Rect> {
        self.shapes.iter().filter(move |(on, _)| *on == layer).map(|(_, rect)| rect)
    }

    pub fn bounds(&self) -> Option<Rect> {
        crate::geom::bounds(self.shapes.iter().map(|(_, rect)| rect))
    }
}

fn point(x: Nm, y: Nm) -> Result<GdsPoint, String> {
    let x = i32::try_from(x).map_err(|_| format!("coordinate {x} nm is out of GDS range"))?;
    let y = i32::try_from(y).map_err(|_| format!("coordinate {y} nm is out of GDS range"))?;
    Ok(GdsPoint::new(x, y))
}

fn structure(cell: &Cell) -> Result<GdsStruct, String> {
    let mut gds = GdsStruct::new(cell.name.clone());
    for (layer, rect) in &cell.shapes {
        if rect.is_empty() {
            return Err(format!("{}: empty rectangle on {layer:?} at {rect:?}", cell.name));
        }
        let (number, datatype) = layer.gds();
        let xy = vec![
            point(rect.x0, rect.y0)?,
            point(rect.x1, rect.y0)?,
            point(rect.x1, rect.y1)?,
            point(rect.x0, rect.y1)?,
            point(rect.x0, rect.y0)?,
        ];
        gds.elems.push(GdsElement::GdsBoundary(GdsBoundary { layer: number, datatype, xy, ..Default::default() }));
    }
    for label in &cell.labels {
        let (number, texttype) = label.layer.gds();
        gds.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: label.text.clone(),
            layer: number,
            texttype,
            xy: point(label.at.x, label.at.y)?,
            ..Default::default()
        }));
    }
    Ok(gds)
}

/// One top structure per cell
pub fn write(cells: &[Cell], path: &Path) -> Result<(), String> {
    let mut library = GdsLibrary::new("legar");
    library.units = GdsUnits::new(1e-3, 1e-9);
    for cell in cells {
        library.structs.push(structure(cell)?);
    }
    if let Some(folder) = path.parent() {
        std::fs::create_dir_all(folder).map_err(|error| format!("{}: {error}", folder.display()))?;
    }
    library.save(path).map_err(|error| format!("{}: {error:?}", path.display()))
}
