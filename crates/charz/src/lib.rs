pub mod cell;
pub mod corner;
pub mod deck;
pub mod grid;
pub mod library;
pub mod logic;
pub mod measure;
pub mod netlist;
pub mod plan;
mod points;
mod rounds;
pub mod runner;
pub mod search;
pub mod wave;
pub mod worst;

use std::fmt;

pub use cell::Cell;
pub use corner::Corner;
pub use plan::{characterise, Counts, Outcome, Request};

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Error(pub String);

impl fmt::Display for Error {
    fn fmt(&self, formatter: &mut fmt::Formatter<'_>) -> fmt::Result {
        formatter.write_str(&self.0)
    }
}

impl std::error::Error for Error {}

pub fn fail<T>(message: impl Into<String>) -> Result<T, Error> {
    Err(Error(message.into()))
}
