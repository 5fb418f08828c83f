use std::ops::{Add, Div, Mul, Neg, Sub};

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Complex {
    pub re: f64,
    pub im: f64,
}

impl Complex {
    pub const fn new(re: f64, im: f64) -> Complex {
        Complex { re, im }
    }

    pub const fn real(re: f64) -> Complex {
        Complex { re, im: 0.0 }
    }

    /// f in Hz
    pub fn s(f: f64) -> Complex {
        Complex::new(0.0, 2.0 * std::f64::consts::PI * f)
    }

    pub fn from_polar(magnitude: f64, degrees: f64) -> Complex {
        let radians = degrees.to_radians();
        Complex::new(magnitude * radians.cos(), magnitude * radians.sin())
    }

    pub fn abs(self) -> f64 {
        (self.re * self.re + self.im * self.im).sqrt()
    }

    /// In degrees, -180 to 180
    pub fn degrees(self) -> f64 {
        self.im.atan2(self.re).to_degrees()
    }

    pub fn inverse(self) -> Complex {
        Complex::real(1.0) / self
    }
}

impl Add for Complex {
    type Output = Complex;
    fn add(self, other: Complex) -> Complex {
        Complex::new(self.re + other.re, self.im + other.im)
    }
}

impl Sub for Complex {
    type Output = Complex;
    fn sub(self, other: Complex) -> Complex {
        Complex::new(self.re - other.re, self.im - other.im)
    }
}

impl Mul for Complex {
    type Output = Complex;
    fn mul(self, other: Complex) -> Complex {
        Complex::new(self.re * other.re - self.im * other.im, self.re * other.im + self.im * other.re)
    }
}

impl Div for Complex {
    type Output = Complex;
    fn div(self, other: Complex) -> Complex {
        let norm = other.re * other.re + other.im * other.im;
        Complex::new((self.re * other.re + self.im * other.im) / norm, (self.im * other.re - self.re * other.im) / norm)
    }
}

impl Neg for Complex {
    type Output = Complex;
    fn neg(self) -> Complex {
        Complex::new(-self.re, -self.im)
    }
}

impl Mul<f64> for Complex {
    type Output = Complex;
    fn mul(self, scale: f64) -> Complex {
        Complex::new(self.re * scale, self.im * scale)
    }
}

impl Add<f64> for Complex {
    type Output = Complex;
    fn add(self, value: f64) -> Complex {
        Complex::new(self.re + value, self.im)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn arithmetic() {
        let a = Complex::new(1.0, 2.0);
        let b = Complex::new(3.0, -1.0);
        assert_eq!(a * b, Complex::new(5.0, 5.0));
        let back = (a * b) / b;
        assert!((back - a).abs() < 1e-12);
        assert!((Complex::from_polar(2.0, 90.0) - Complex::new(0.0, 2.0)).abs() < 1e-12);
        assert!((Complex::new(-1.0, 0.0).degrees() - 180.0).abs() < 1e-12);
    }
}
