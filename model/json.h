#pragma once
#include <map>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

struct JsonError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct Json {
  enum Kind { null, boolean, number, string, array, object } kind = null;
  bool flag = false;
  double value = 0.0;
  std::string text;
  std::vector<Json> items;
  std::map<std::string, Json> fields;

  static Json parse(const std::string& source);
  static Json load(const std::string& path);

  bool has(const std::string& key) const;
  const Json& operator[](const std::string& key) const;
  double num() const;
  int integer() const;
  const std::string& str() const;
  std::vector<double> numbers() const;
};
